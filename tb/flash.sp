Flash thresholds of seven kos_latch on kos_ladder
* ----------------------------------------------------------------------
* flash.sp   Flash thresholds against the measured ladder span
* ----------------------------------------------------------------------

.option method=gear reltol=1e-4

* Each latch is ramped through its own threshold, plus and minus 0.3 LSB
* in 24 strobes, so one strobe steps 0.025 LSB and a threshold is read to
* within 0.0125 LSB. A latch that does not flip inside its window reads
* as 1 LSB, which fails the row.
.param period  = 28.41n
.param strobes = 24
.param tramp   = {strobes*period}
.param vcm     = {vdd/2}
.param lsb     = {vdd/16}
.param half    = {0.3*lsb}

* ----------------------------------------------------------------------
* Supply, ladder and strobe
* ----------------------------------------------------------------------

Vdd      vdd      0  {vdd}
Ven      en       0  {vdd}

Xladder  vdd 0 en vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder

* strobe driver of kos_clockgen
Vck      ck_s     0  pulse(0 {vdd} 5n 150p 150p 14.05n {period})
Xck      strobe   ck_s  vdd 0  sg13g2_buf_4
Cck      strobe   0  75f  $ strobe wiring and the stage-1 latch clock pin

* ----------------------------------------------------------------------
* Comparators, each ramped through its own threshold
* ----------------------------------------------------------------------

* Every input pin sees the stage-2 output estimate (300 ohm, 300 fF). Q
* drives a kos_digital input and a decoder input, QB a decoder input.

* latch 1, nominal threshold -3/8 of the span
.param thr1 = {-3*vdd/16}
Vp1   ip1_s  0  pwl(0 {vcm+(thr1-half)/2} {tramp} {vcm+(thr1+half)/2})
Vn1   in1_s  0  pwl(0 {vcm-(thr1-half)/2} {tramp} {vcm-(thr1+half)/2})
Rp1   ip1_s  inp1  300
Rn1   in1_s  inn1  300
Cp1   inp1   0  300f
Cn1   inn1   0  300f
XL1   vdd 0 inp1 inn1 t10 t22 strobe q1 qb1  kos_latch
Cq1   q1     0  10f  $ wire to kos_digital
XQ1   d1     q1   vdd 0  sg13g2_inv_1
XA1   a1     q1   0  vdd 0  sg13g2_nor2_1
XB1   b1     qb1  0  vdd 0  sg13g2_nor2_1

* latch 2, nominal threshold -2/8 of the span
.param thr2 = {-2*vdd/16}
Vp2   ip2_s  0  pwl(0 {vcm+(thr2-half)/2} {tramp} {vcm+(thr2+half)/2})
Vn2   in2_s  0  pwl(0 {vcm-(thr2-half)/2} {tramp} {vcm-(thr2+half)/2})
Rp2   ip2_s  inp2  300
Rn2   in2_s  inn2  300
Cp2   inp2   0  300f
Cn2   inn2   0  300f
XL2   vdd 0 inp2 inn2 t12 t20 strobe q2 qb2  kos_latch
Cq2   q2     0  10f  $ wire to kos_digital
XQ2   d2     q2   vdd 0  sg13g2_inv_1
XA2   a2     q2   0  vdd 0  sg13g2_nor2_1
XB2   b2     qb2  0  vdd 0  sg13g2_nor2_1

* latch 3, nominal threshold -1/8 of the span
.param thr3 = {-1*vdd/16}
Vp3   ip3_s  0  pwl(0 {vcm+(thr3-half)/2} {tramp} {vcm+(thr3+half)/2})
Vn3   in3_s  0  pwl(0 {vcm-(thr3-half)/2} {tramp} {vcm-(thr3+half)/2})
Rp3   ip3_s  inp3  300
Rn3   in3_s  inn3  300
Cp3   inp3   0  300f
Cn3   inn3   0  300f
XL3   vdd 0 inp3 inn3 t14 t18 strobe q3 qb3  kos_latch
Cq3   q3     0  10f  $ wire to kos_digital
XQ3   d3     q3   vdd 0  sg13g2_inv_1
XA3   a3     q3   0  vdd 0  sg13g2_nor2_1
XB3   b3     qb3  0  vdd 0  sg13g2_nor2_1

* latch 4, nominal threshold 0/8 of the span
.param thr4 = {0*vdd/16}
Vp4   ip4_s  0  pwl(0 {vcm+(thr4-half)/2} {tramp} {vcm+(thr4+half)/2})
Vn4   in4_s  0  pwl(0 {vcm-(thr4-half)/2} {tramp} {vcm-(thr4+half)/2})
Rp4   ip4_s  inp4  300
Rn4   in4_s  inn4  300
Cp4   inp4   0  300f
Cn4   inn4   0  300f
XL4   vdd 0 inp4 inn4 vcmo vcmo strobe q4 qb4  kos_latch
Cq4   q4     0  10f  $ wire to kos_digital
XQ4   d4     q4   vdd 0  sg13g2_inv_1
XA4   a4     q4   0  vdd 0  sg13g2_nor2_1
XB4   b4     qb4  0  vdd 0  sg13g2_nor2_1

* latch 5, nominal threshold 1/8 of the span
.param thr5 = {1*vdd/16}
Vp5   ip5_s  0  pwl(0 {vcm+(thr5-half)/2} {tramp} {vcm+(thr5+half)/2})
Vn5   in5_s  0  pwl(0 {vcm-(thr5-half)/2} {tramp} {vcm-(thr5+half)/2})
Rp5   ip5_s  inp5  300
Rn5   in5_s  inn5  300
Cp5   inp5   0  300f
Cn5   inn5   0  300f
XL5   vdd 0 inp5 inn5 t18 t14 strobe q5 qb5  kos_latch
Cq5   q5     0  10f  $ wire to kos_digital
XQ5   d5     q5   vdd 0  sg13g2_inv_1
XA5   a5     q5   0  vdd 0  sg13g2_nor2_1
XB5   b5     qb5  0  vdd 0  sg13g2_nor2_1

* latch 6, nominal threshold 2/8 of the span
.param thr6 = {2*vdd/16}
Vp6   ip6_s  0  pwl(0 {vcm+(thr6-half)/2} {tramp} {vcm+(thr6+half)/2})
Vn6   in6_s  0  pwl(0 {vcm-(thr6-half)/2} {tramp} {vcm-(thr6+half)/2})
Rp6   ip6_s  inp6  300
Rn6   in6_s  inn6  300
Cp6   inp6   0  300f
Cn6   inn6   0  300f
XL6   vdd 0 inp6 inn6 t20 t12 strobe q6 qb6  kos_latch
Cq6   q6     0  10f  $ wire to kos_digital
XQ6   d6     q6   vdd 0  sg13g2_inv_1
XA6   a6     q6   0  vdd 0  sg13g2_nor2_1
XB6   b6     qb6  0  vdd 0  sg13g2_nor2_1

* latch 7, nominal threshold 3/8 of the span
.param thr7 = {3*vdd/16}
Vp7   ip7_s  0  pwl(0 {vcm+(thr7-half)/2} {tramp} {vcm+(thr7+half)/2})
Vn7   in7_s  0  pwl(0 {vcm-(thr7-half)/2} {tramp} {vcm-(thr7+half)/2})
Rp7   ip7_s  inp7  300
Rn7   in7_s  inn7  300
Cp7   inp7   0  300f
Cn7   inn7   0  300f
XL7   vdd 0 inp7 inn7 t22 t10 strobe q7 qb7  kos_latch
Cq7   q7     0  10f  $ wire to kos_digital
XQ7   d7     q7   vdd 0  sg13g2_inv_1
XA7   a7     q7   0  vdd 0  sg13g2_nor2_1
XB7   b7     qb7  0  vdd 0  sg13g2_nor2_1

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------

.save v(vrefp) v(vrefn) v(strobe) v(q1) v(inp1) v(inn1) v(q2) v(inp2) v(inn2) v(q3) v(inp3) v(inn3) v(q4) v(inp4) v(inn4) v(q5) v(inp5) v(inn5) v(q6) v(inp6) v(inn6) v(q7) v(inp7) v(inn7)
.tran 1n {tramp+12n}

.control
run

* span of the same run
let period  = 28.41e-9
let strobes = 24
let tlast   = 5e-9 + (strobes - 1)*period
meas tran vp avg v(vrefp) from=5e-9 to=tlast
meas tran vn avg v(vrefn) from=5e-9 to=tlast
let span = vp - vn
let lsb  = span/8
let worst = 0
let slowest = 0

foreach i 1 2 3 4 5 6 7

* count the zero decisions, the output is read 12 ns after each strobe
  let zeros = 0
  let k = 0
  repeat 24
    let tread = 5e-9 + k*period + 12e-9
    meas tran qk find v(q$i) at=tread
    if qk < 0.6
      let zeros = zeros + 1
    end
    let k = k + 1
  end

* a latch that never flips inside the ramp fails
  let err = 1
  if zeros > 0
    if zeros < strobes
      let tlow  = 5e-9 + (zeros - 1)*period - 0.1e-9
      let thigh = tlow + period
      meas tran vlowp  find v(inp$i) at=tlow
      meas tran vlown  find v(inn$i) at=tlow
      meas tran vhighp find v(inp$i) at=thigh
      meas tran vhighn find v(inn$i) at=thigh
      let measured = 0.5*((vlowp - vlown) + (vhighp - vhighn))
      let ideal    = ($i - 4)*span/8
      let err      = (measured - ideal)/lsb

* decision time at the first strobe that reads one
      let tfrom = thigh - period + 12.1e-9
      meas tran tedge when v(strobe)=0.6 rise=1 from=tfrom
      meas tran tflip when v(q$i)=0.6 rise=1 from=tfrom
      let delay = (tflip - tedge)*1e9
      if delay > slowest
        let slowest = delay
      end
    end
  end
  let err$i = err
  if abs(err) > worst
    let worst = abs(err)
  end
end

let spanmv = span*1e3
echo "threshold_err_lsb = $&worst"
echo "err1_lsb = $&err1"
echo "err2_lsb = $&err2"
echo "err3_lsb = $&err3"
echo "err4_lsb = $&err4"
echo "err5_lsb = $&err5"
echo "err6_lsb = $&err6"
echo "err7_lsb = $&err7"
echo "span_mv = $&spanmv"
echo "decision_ns = $&slowest"
.endc

.end
