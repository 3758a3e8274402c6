outmirror_load: plf_outmirror into the ADC input mirror
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/plf_outmirror.sp
.param vdd=1.8

* SUPPLY AND CONTROL
* With static at 1 the mirror is awake and fed with a steady state current, for the operating
* points and the noise. With static at 0 it follows the wake-up plan, in which pd falls and pre
* rises at 1 us, the precharge ends at 33 us and a 1 kHz tone of 200 nA peak starts at 0.25 ms.
vdd vdda 0 {vdd}
vstatic static 0 1
vwake wake_plan 0 pwl 0 0 1u 0 1.005u 1
vprecharge pre_plan 0 pwl 0 0 1u 0 1.005u 1 33u 1 33.005u 0
venable enable_plan 0 pwl 0 0 1u 0 1.1u 1
bpd pd_drive 0 v={vdd}*(1-max(v(static),v(wake_plan)))
bpdn pd_n_drive 0 v={vdd}*max(v(static),v(wake_plan))
bpre pre_drive 0 v={vdd}*(1-v(static))*v(pre_plan)
bpren pre_n_drive 0 v={vdd}*(1-(1-v(static))*v(pre_plan))
rpd pd_drive pd 1k
rpdn pd_n_drive pd_n 1k
rpre pre_drive pre 1k
rpren pre_n_drive pre_n 1k

* BIAS AND STATE CURRENT
* The sinks of plf_bias and the core's state device start with pd.
vlevel level 0 dc 400n ac 1
btone tone 0 v=200n*sin(6.283185307e3*(time-0.25m))*(time>0.25m)
bstate in 0 i=max(v(static),v(enable_plan))*(v(level)+v(tone))
baux i_aux 0 i=max(v(static),v(enable_plan))*100n*(temper+273.15)/300.15

* ADC INPUT MIRROR
vsense iout adc 0
xadc adc adc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
hsense noise_out 0 vsense 1

xmirror vdda 0 pd pd_n pre pre_n i_aux in iout plf_outmirror

.control
set num_threads=1
option method=gear

* COPY ERROR AND PIN VOLTAGE
op
let copy_error_400_pct=100*(i(vsense)/400n-1)
let supply_extra_ua=(-i(vdd)-400n)/1u
print copy_error_400_pct supply_extra_ua
alter vlevel dc=200n
op
let copy_error_200_pct=100*(i(vsense)/200n-1)
print copy_error_200_pct
alter vlevel dc=600n
op
let copy_error_600_pct=100*(i(vsense)/600n-1)
let in_pin_min_v=v(in)
let out_pin_max_v=v(iout)
print copy_error_600_pct in_pin_min_v out_pin_max_v
alter vlevel dc=800n
op
let in_pin_800_v=v(in)
print in_pin_800_v
alter vlevel dc=400n

* NOISE
* The sources are noiseless, so the figure holds the mirror and the ADC diode alone.
noise v(noise_out) vlevel dec 20 10 32k
let noise_pa=onoise_total/1p
print noise_pa

* WAKE-UP AND TONE
alter vstatic dc=0
tran 0.2u 1.25m 0 0.1u
let iout=i(vsense)
let ipd_out_na=iout[0]/1n
let ipd_supply_na=-i(vdd)[0]/1n
print ipd_out_na ipd_supply_na

* Settling is the last time before the precharge ends that iout lies 2% off its value at 0.2 ms.
meas tran ifinal find iout at=0.2m
let window=(time gt 1u)*(time lt 32.9u)
let outside=abs(iout/ifinal-1) gt 0.02
let settle_us=(vecmax(time*window*outside)-1u)/1u
print settle_us

* Distortion from a DFT over the last whole millisecond, harmonics 2 to 5.
linearize iout
let span=(time gt 0.2499m)*(time lt 1.2499m)
let phase=6.283185307e3*(time-0.25m)
let signal=(iout-mean(iout*span)/mean(span))*span
let a=2*mean(signal*sin(phase))/mean(span)
let b=2*mean(signal*cos(phase))/mean(span)
let fundamental=sqrt(a^2+b^2)
let harmonics=0
let order=2
while order le 5
  let a=2*mean(signal*sin(order*phase))/mean(span)
  let b=2*mean(signal*cos(order*phase))/mean(span)
  let harmonics=harmonics+a^2+b^2
  let order=order+1
end
let thd_pct=100*sqrt(harmonics)/fundamental
let gain=fundamental/200n
print thd_pct gain
.endc
.end
