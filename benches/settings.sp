* FIXED CODES
* Written by benches/settings.tcl from `make sweep` (signoff sim, sweep bench, tt, schematic) on 2026-12-24.
* Used unchanged at every corner.
.param code16k = 9
.param code4k = 8
