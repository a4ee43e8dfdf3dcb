kosmash ota: OTA gain in the stage-1 integrator from its virtual-ground residue
*------------------------------------------------------------------------------
* ota.sp   stage-1 OTA gain measured through kos_int1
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
XLAD   vdd 0 vdd vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder

*==============================================================================
* inputs
*==============================================================================
* The first long P2 integrates X = 0 with Y1 low and takes the output to
* +Vr/4, the second integrates X = -Vr with Y1 high and takes it to -Vr/4.
VINP   sinp   0     pwl(0n {0.5*vdd} 45n {0.5*vdd} 45.2n {0.25*vdd})
RINP   sinp   inp   200
VINN   sinn   0     pwl(0n {0.5*vdd} 45n {0.5*vdd} 45.2n {0.75*vdd})
RINN   sinn   inn   200
VY1    sy1    0     pwl(0n 0 72n 0 72.15n {vdd})
RY1    sy1    y1    200
VY1B   sy1b   0     pwl(0n {vdd} 72n {vdd} 72.15n 0)
RY1B   sy1b   y1b   200

*==============================================================================
* phases
*==============================================================================
* One reset cycle, then two sampling phases, each followed by a P2 held for
* 40 ns so that the virtual-ground residue is static at its end.
VP1    sp1    0  pwl(0n 0 14.7n 0 14.85n {vdd} 28.26n {vdd} 28.41n 0
+                    69.35n 0 69.5n {vdd} 82.91n {vdd} 83.06n 0)
RP1    sp1    p1    200
VP1B   sp1b   0  pwl(0n {vdd} 14.7n {vdd} 14.85n 0 28.26n 0 28.41n {vdd}
+                    69.35n {vdd} 69.5n 0 82.91n 0 83.06n {vdd})
RP1B   sp1b   p1b   200
VP1E   sp1e   0  pwl(0n 0 14.7n 0 14.85n {vdd} 27.85n {vdd} 28n 0
+                    69.35n 0 69.5n {vdd} 82.5n {vdd} 82.65n 0)
RP1E   sp1e   p1e   200
VP1EB  sp1eb  0  pwl(0n {vdd} 14.7n {vdd} 14.85n 0 27.85n 0 28n {vdd}
+                    69.35n {vdd} 69.5n 0 82.5n 0 82.65n {vdd})
RP1EB  sp1eb  p1eb  200
VP2    sp2    0  pwl(0n 0 0.5n 0 0.65n {vdd} 14.05n {vdd} 14.2n 0 28.91n 0 29.06n {vdd}
+                    68.7n {vdd} 68.85n 0 83.56n 0 83.71n {vdd})
RP2    sp2    p2    200
VP2B   sp2b   0  pwl(0n {vdd} 0.5n {vdd} 0.65n 0 14.05n 0 14.2n {vdd} 28.91n {vdd} 29.06n 0
+                    68.7n 0 68.85n {vdd} 83.56n {vdd} 83.71n 0)
RP2B   sp2b   p2b   200
VP2E   sp2e   0  pwl(0n 0 0.5n 0 0.65n {vdd} 13.65n {vdd} 13.8n 0 28.91n 0 29.06n {vdd}
+                    68.3n {vdd} 68.45n 0 83.56n 0 83.71n {vdd})
RP2E   sp2e   p2e   200
VP2EB  sp2eb  0  pwl(0n {vdd} 0.5n {vdd} 0.65n 0 13.65n 0 13.8n {vdd} 28.91n {vdd} 29.06n 0
+                    68.3n 0 68.45n {vdd} 83.56n {vdd} 83.71n 0)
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
CWP    outp   0     40f                                  $ wire estimate
CWN    outn   0     40f                                  $ wire estimate

*==============================================================================
* measurement
*==============================================================================
.control
save v(outp) v(outn) v(xint.vgp) v(xint.vgn)
tran 100p 124n
let vout = v(outp) - v(outn)
let vres = v(xint.vgp) - v(xint.vgn)
meas tran out_high find vout at=68.2n
meas tran out_low  find vout at=123.2n
meas tran res_high find vres at=68.2n
meas tran res_low  find vres at=123.2n
let dc_gain_db = 0
if abs(res_high - res_low) > 1e-9
  let dc_gain_db = 20*log10(abs((out_high - out_low)/(res_high - res_low)))
end
let res_high_mv = 1e3*res_high
let res_low_mv = 1e3*res_low
echo "dc_gain_db = $&dc_gain_db"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "res_high_mv = $&res_high_mv"
echo "res_low_mv = $&res_low_mv"
.endc
.end
