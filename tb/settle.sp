kosmash settle: stage-1 integrator full-scale step
*------------------------------------------------------------------------------
* settle.sp   stage-1 integrator settling after a full-scale step
*------------------------------------------------------------------------------
.include "$ROOT/ip/kos_bootswitch.spice"
* The 10 Gohm node shunts let the operating point converge at slow, where
* gmin and source stepping fail and the transient fallback leaves nodes
* unsettled.
.option method=gear reltol=1e-4 rshunt=1e10

*==============================================================================
* supplies, references and bias
*==============================================================================
VDD    vdd    0     {vdd}
IREF   0      iref  10u
REN    vdd    en    1k
XBIAS  vdd 0 iref en vbp vbpc vbnc vbn vcmi kos_bias

* reference ladder, which also gives VCMO
XLAD   vdd 0 vdd vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder

* full-scale input, X = +Vr
VINP   sinp   0     {0.75*vdd}
RINP   sinp   inp   200
VINN   sinn   0     {0.25*vdd}
RINN   sinn   inn   200

* Y1 low, so the DAC adds +Vr and the step is the largest one
VY1    sy1    0     0
RY1    sy1    y1    200
VY1B   sy1b   0     {vdd}
RY1B   sy1b   y1b   200

*==============================================================================
* phases
*==============================================================================
* One reset cycle, one sampling phase, then a P2 held for 60 ns. The first
* 13 ns of that P2 match a normal phase and its end gives the settled value.
VP1    sp1    0  pwl(0n 0 14.7n 0 14.85n {vdd} 28.26n {vdd} 28.41n 0)
RP1    sp1    p1    200
VP1B   sp1b   0  pwl(0n {vdd} 14.7n {vdd} 14.85n 0 28.26n 0 28.41n {vdd})
RP1B   sp1b   p1b   200
VP1E   sp1e   0  pwl(0n 0 14.7n 0 14.85n {vdd} 27.85n {vdd} 28n 0)
RP1E   sp1e   p1e   200
VP1EB  sp1eb  0  pwl(0n {vdd} 14.7n {vdd} 14.85n 0 27.85n 0 28n {vdd})
RP1EB  sp1eb  p1eb  200
VP2    sp2    0  pwl(0n 0 0.5n 0 0.65n {vdd} 14.05n {vdd} 14.2n 0 28.91n 0 29.06n {vdd})
RP2    sp2    p2    200
VP2B   sp2b   0  pwl(0n {vdd} 0.5n {vdd} 0.65n 0 14.05n 0 14.2n {vdd} 28.91n {vdd} 29.06n 0)
RP2B   sp2b   p2b   200
VP2E   sp2e   0  pwl(0n 0 0.5n 0 0.65n {vdd} 13.65n {vdd} 13.8n 0 28.91n 0 29.06n {vdd})
RP2E   sp2e   p2e   200
VP2EB  sp2eb  0  pwl(0n {vdd} 0.5n {vdd} 0.65n 0 13.65n 0 13.8n {vdd} 28.91n {vdd} 29.06n 0)
RP2EB  sp2eb  p2eb  200
VRST   srst   0  pwl(0n {vdd} 14.4n {vdd} 14.55n 0)
RRST   srst   rst   200
VRSTB  srstb  0  pwl(0n 0 14.4n 0 14.55n {vdd})
RRSTB  srstb  rstb  200

*==============================================================================
* integrator and its loads
*==============================================================================
XINT   vdd 0 inp inn vrefp vrefn vcmi vcmo y1 y1b p1 p1b p1e p1eb p2 p2b p2e p2eb
+ rst rstb vbp vbpc vbnc vbn outp outn kos_int1

* stage-2 Ca sampling V1 on P1, its plates at VCMO and VCMI on P2
XCAP   capt   capb  cap_cmim w=16.3u l=16.3u
XCAN   cant   canb  cap_cmim w=16.3u l=16.3u
XSAP   vdd 0 outp capb p1 p1b kos_bootswitch
XSAN   vdd 0 outn canb p1 p1b kos_bootswitch
XRAP   vdd 0 vcmo capb p2 p2b kos_bootswitch
XRAN   vdd 0 vcmo canb p2 p2b kos_bootswitch
XMAP   capt   p1e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAN   cant   p1e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBP   capt   p2e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBN   cant   p2e   vcmi  0    sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stage-1 latch, held in reset
XLAT   vdd 0 outp outn vcmo vcmo 0 q1 q1b kos_latch
CWP    outp   0     40f                                  $ wire estimate, V1 to stage 2 and latch
CWN    outn   0     40f                                  $ wire estimate, V1 to stage 2 and latch

*==============================================================================
* measurement
*==============================================================================
.control
save v(outp) v(outn) v(vdd)
tran 10p 89n 0 20p
let v1 = v(outp) - v(outn)
meas tran v1_start find v1 at=28.9n
meas tran v1_final find v1 at=88.5n
let output_step_v = v1_final - v1_start
let band = 1e-3*abs(output_step_v)
let err = abs(v1 - v1_final)

* A missed crossing keeps these defaults, so a dead or creeping integrator
* reads as a huge settling time.
let t_exit = 1
meas tran t_exit when err=$&band fall=last from=28.985n
let settle_ns = (t_exit - 28.985e-9)*1e9
if abs(output_step_v) < 0.2*mean(v(vdd))
  let settle_ns = 1e3
end
echo "settle_ns = $&settle_ns"
echo "output_step_v = $&output_step_v"

* step response for the datasheet
set wr_singlescale
set wr_vecnames
wrdata settle.dat v1

* overshoot past the final value, and the swing back that follows it
let direction = 1
if output_step_v < 0
  let direction = -1
end
let excess = (v1 - v1_final)*direction
meas tran excess_max max excess from=28.985n to=88.5n
meas tran excess_at max_at excess from=28.985n to=88.5n
let overshoot_pct = 100*excess_max/abs(output_step_v)
if overshoot_pct < 0
  let overshoot_pct = 0
end
let ringing_pct = 0
if excess_at < 88n
  meas tran swing_back min excess from=$&excess_at to=88.5n
  let ringing_pct = -100*swing_back/abs(output_step_v)
end
if ringing_pct < 0
  let ringing_pct = 0
end
echo "overshoot_pct = $&overshoot_pct"
echo "ringing_pct = $&ringing_pct"
.endc
.end
