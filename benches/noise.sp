pellogfilter noise, output noise from 10 Hz to 2 fc at the code nearest 16 kHz, estimated from .noise
.include $ROOT/benches/settings.sp
.param code = {code16k}
.param high = 1
.include $ROOT/cells/plf_filter.sp
.include $ROOT/benches/fixture.sp
.include $ROOT/benches/awake_fixture.sp
Isig 0 iin dc 0 ac 1
* output current as a voltage for .noise
Hout nout 0 Viout 1
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* AWAKE STATE
set awake_stop = 140u
.include $ROOT/benches/awake_control.sp

* FC FROM THE RESPONSE
ac dec 40 100 400k
let h = i(viout)
wrdata noise_ac.txt h
let phase = 180/PI*cph(h)
let phase0 = phase[0]
let target = phase0 - 90
meas ac fc_hz when phase=$&target
let f_stop = 2*fc_hz
let f_past = 2.4*fc_hz
set stop_hz = "$&f_stop"
set past_hz = "$&f_past"

* PER-DEVICE LISTING
* A summary interval longer than the sweep gives one integral a device, 10 Hz to 2 fc.
noise v(nout) isig dec 40 10 $stop_hz 100000
setplot noise2
print all > noise_devices.txt

* SPECTRUM
* The sweep runs past 2 fc so that the integral's upper edge is interpolated.
noise v(nout) isig dec 40 10 $past_hz
setplot noise3
let density = onoise_spectrum
wrdata noise.txt density
.endc
.end
