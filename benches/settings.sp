* FIXED CODES
* Chosen once from the fc against code sweep at tt (make sweep), used at every corner.
.param code16k = 8
.param code4k = 8
