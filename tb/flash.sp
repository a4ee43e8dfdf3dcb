kosmash flash: latch thresholds by successive approximation
*------------------------------------------------------------------------------
* flash.sp   latch thresholds by successive approximation
*------------------------------------------------------------------------------
.option method=gear reltol=1e-4

* Each latch runs a binary search on its own input inside one transient, at
* the real strobe period. After strobe n the input moves by LSB/2^(n+1) away
* from the side that the latch chose, so strobes 1 to 8 leave it within
* LSB/512 of the threshold, plus about 40 uV that the integrated steps
* gain over the run. Strobe 0 only puts the latches into their cyclic
* state: a decision taken straight from the operating point missed the
* cyclic threshold of latch 1 by 3 mV at slow.
.param period = 28.41n
.param first  = 1n
.param vcm    = {vdd/2}
.param lsb    = {vdd/16}
.param cacc   = 1p
.param window = 2n

*==============================================================================
* supply, ladder, strobe and search steps
*==============================================================================
VDD    vdd    0     {vdd}
XLAD   vdd 0 vdd vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder

* strobe driver of kos_clockgen
VCK    ck_s   0     pulse(0 {vdd} {first} 150p 150p 14.05n {period})
XCK    strobe ck_s  vdd 0 sg13g2_buf_4
CCK    strobe 0     75f                                    $ strobe wiring and the stage-1 latch clock pin

* A window 8 ns after each strobe from strobe 1 on, where every latch has
* decided and its SR output holds. Its step size halves from one strobe to
* the next and is constant inside the window.
VGATE  gate   0     pulse(0 1 {first + period + 8n} 0.1n 0.1n {window - 0.1n} {period})
BSIZE  size   0     v = {lsb}*pow(0.5, floor((time - {first})/{period}) + 1)

*==============================================================================
* flash latches at the stage-2 output CM
*==============================================================================
* Every input sees the stage-2 output estimate (300 ohm, 300 fF). Q drives a
* kos_digital input and a decoder input, QB a decoder input. These gates are
* capacitors here (input capacitance from the kit's Liberty), because as
* transistors they doubled the run time and moved no threshold by more than
* 3 uV at slow. The search integrates its steps on acc.
BP1    ip1    0     v = {vcm} + ({-3*lsb} + v(acc1))/2
BN1    in1    0     v = {vcm} - ({-3*lsb} + v(acc1))/2
RP1    ip1    inp1  300
RN1    in1    inn1  300
CP1    inp1   0     300f
CN1    inn1   0     300f
XL1    vdd 0 inp1 inn1 t10 t22 strobe q1 qb1 kos_latch
CQ1    q1     0     16f                                    $ wire, kos_digital and decoder inputs
CQB1   qb1    0     3f                                     $ decoder input
BS1    0      acc1  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q1) - v(qb1))/{vdd})
CS1    acc1   0     {cacc}
RS1    acc1   0     1e15

BP2    ip2    0     v = {vcm} + ({-2*lsb} + v(acc2))/2
BN2    in2    0     v = {vcm} - ({-2*lsb} + v(acc2))/2
RP2    ip2    inp2  300
RN2    in2    inn2  300
CP2    inp2   0     300f
CN2    inn2   0     300f
XL2    vdd 0 inp2 inn2 t12 t20 strobe q2 qb2 kos_latch
CQ2    q2     0     16f                                    $ wire, kos_digital and decoder inputs
CQB2   qb2    0     3f                                     $ decoder input
BS2    0      acc2  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q2) - v(qb2))/{vdd})
CS2    acc2   0     {cacc}
RS2    acc2   0     1e15

BP3    ip3    0     v = {vcm} + ({-1*lsb} + v(acc3))/2
BN3    in3    0     v = {vcm} - ({-1*lsb} + v(acc3))/2
RP3    ip3    inp3  300
RN3    in3    inn3  300
CP3    inp3   0     300f
CN3    inn3   0     300f
XL3    vdd 0 inp3 inn3 t14 t18 strobe q3 qb3 kos_latch
CQ3    q3     0     16f                                    $ wire, kos_digital and decoder inputs
CQB3   qb3    0     3f                                     $ decoder input
BS3    0      acc3  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q3) - v(qb3))/{vdd})
CS3    acc3   0     {cacc}
RS3    acc3   0     1e15

BP4    ip4    0     v = {vcm} + (0 + v(acc4))/2
BN4    in4    0     v = {vcm} - (0 + v(acc4))/2
RP4    ip4    inp4  300
RN4    in4    inn4  300
CP4    inp4   0     300f
CN4    inn4   0     300f
XL4    vdd 0 inp4 inn4 vcmo vcmo strobe q4 qb4 kos_latch
CQ4    q4     0     16f                                    $ wire, kos_digital and decoder inputs
CQB4   qb4    0     3f                                     $ decoder input
BS4    0      acc4  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q4) - v(qb4))/{vdd})
CS4    acc4   0     {cacc}
RS4    acc4   0     1e15

BP5    ip5    0     v = {vcm} + ({1*lsb} + v(acc5))/2
BN5    in5    0     v = {vcm} - ({1*lsb} + v(acc5))/2
RP5    ip5    inp5  300
RN5    in5    inn5  300
CP5    inp5   0     300f
CN5    inn5   0     300f
XL5    vdd 0 inp5 inn5 t18 t14 strobe q5 qb5 kos_latch
CQ5    q5     0     16f                                    $ wire, kos_digital and decoder inputs
CQB5   qb5    0     3f                                     $ decoder input
BS5    0      acc5  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q5) - v(qb5))/{vdd})
CS5    acc5   0     {cacc}
RS5    acc5   0     1e15

BP6    ip6    0     v = {vcm} + ({2*lsb} + v(acc6))/2
BN6    in6    0     v = {vcm} - ({2*lsb} + v(acc6))/2
RP6    ip6    inp6  300
RN6    in6    inn6  300
CP6    inp6   0     300f
CN6    inn6   0     300f
XL6    vdd 0 inp6 inn6 t20 t12 strobe q6 qb6 kos_latch
CQ6    q6     0     16f                                    $ wire, kos_digital and decoder inputs
CQB6   qb6    0     3f                                     $ decoder input
BS6    0      acc6  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q6) - v(qb6))/{vdd})
CS6    acc6   0     {cacc}
RS6    acc6   0     1e15

BP7    ip7    0     v = {vcm} + ({3*lsb} + v(acc7))/2
BN7    in7    0     v = {vcm} - ({3*lsb} + v(acc7))/2
RP7    ip7    inp7  300
RN7    in7    inn7  300
CP7    inp7   0     300f
CN7    inn7   0     300f
XL7    vdd 0 inp7 inn7 t22 t10 strobe q7 qb7 kos_latch
CQ7    q7     0     16f                                    $ wire, kos_digital and decoder inputs
CQB7   qb7    0     3f                                     $ decoder input
BS7    0      acc7  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q7) - v(qb7))/{vdd})
CS7    acc7   0     {cacc}
RS7    acc7   0     1e15

*==============================================================================
* stage-1 latch at the stage-1 output CM
*==============================================================================
* The same drive estimate as the flash inputs. Y1 and Y1B each drive DAC
* gates in both integrators and a kos_digital input.
BP8    ip8    0     v = {vcm} + v(acc8)/2
BN8    in8    0     v = {vcm} - v(acc8)/2
RP8    ip8    inp8  300
RN8    in8    inn8  300
CP8    inp8   0     300f
CN8    inn8   0     300f
XL8    vdd 0 inp8 inn8 vcmo vcmo strobe q8 qb8 kos_latch
CQ8    q8     0     20f                                    $ gate and wire estimate
CQB8   qb8    0     20f                                    $ gate and wire estimate
BS8    0      acc8  i = -{cacc/window}*v(gate)*v(size)*tanh(20*(v(q8) - v(qb8))/{vdd})
CS8    acc8   0     {cacc}
RS8    acc8   0     1e15

*==============================================================================
* measurement
*==============================================================================
* The ladder is read at the operating point. A threshold outside its bracket
* leaves every step on one side, so it ends within LSB/512 of an edge.
.control
set num_threads=1
save v(vdd) v(vrefp) v(vrefn) v(t2) v(t6) v(t10) v(t14) v(t18) v(t22) v(t26) v(t30) v(gate)
+    v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acc6) v(acc7) v(acc8)
+    v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(qb1) v(qb2) v(qb3) v(qb4) v(qb5) v(qb6) v(qb7) v(qb8)
tran 1n 239n
let vsup = v(vdd)[0]
let vr = v(vrefp)[0] - v(vrefn)[0]
let level0 = v(t2)[0] - v(t30)[0]
let level1 = v(t6)[0] - v(t26)[0]
let level2 = v(t10)[0] - v(t22)[0]
let level3 = v(t14)[0] - v(t18)[0]
let level4 = v(t18)[0] - v(t14)[0]
let level5 = v(t22)[0] - v(t10)[0]
let level6 = v(t26)[0] - v(t6)[0]
let level7 = v(t30)[0] - v(t2)[0]

let lsb = vsup/16
let steps = 8
let resolution = lsb/2^steps
let last = length(time) - 1
let inside = v(gate) gt 0.5
let edge = 0
let undecided = 0
foreach i 1 2 3 4 5 6 7 8
  let acc = v(acc$i)
  if abs(acc[last]) > 0.5*lsb*(1 - 2/2^steps)
    let edge = edge + 1
  end
  let split = abs(v(q$i) - v(qb$i)) + 2*vsup*(1 - inside)
  if vecmin(split) < 0.5*vsup
    let undecided = undecided + 1
  end
end
let threshold1 = v(acc1)[last] - 3*lsb
let threshold2 = v(acc2)[last] - 2*lsb
let threshold3 = v(acc3)[last] - lsb
let threshold4 = v(acc4)[last]
let threshold5 = v(acc5)[last] + lsb
let threshold6 = v(acc6)[last] + 2*lsb
let threshold7 = v(acc7)[last] + 3*lsb
let offset1 = v(acc8)[last]
print vsup vr level0 level1 level2 level3 level4 level5 level6 level7 > flash.txt
print threshold1 threshold2 threshold3 threshold4 threshold5 threshold6 threshold7 offset1 >> flash.txt
print resolution edge undecided >> flash.txt

* errors against the measured span
let lsb_measured = vr/8
let worst = 0
foreach i 1 2 3 4 5 6 7
  let err$i = (threshold$i - ($i - 4)*lsb_measured)/lsb_measured
  if abs(err$i) > worst
    let worst = abs(err$i)
  end
end

* A threshold outside its bracket of 0.5 LSB has only been bounded.
if edge > 0
  let worst = 1
end
let offset1_mv = 1e3*offset1
let span_mv = 1e3*vr
echo "threshold_err_lsb = $&worst"
echo "err1_lsb = $&err1"
echo "err2_lsb = $&err2"
echo "err3_lsb = $&err3"
echo "err4_lsb = $&err4"
echo "err5_lsb = $&err5"
echo "err6_lsb = $&err6"
echo "err7_lsb = $&err7"
echo "offset1_mv = $&offset1_mv"
echo "span_mv = $&span_mv"
.endc
.end
