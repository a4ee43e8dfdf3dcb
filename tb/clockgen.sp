* kos_clockgen phases, gaps, edges and enable gating
* The 10 Gohm node shunts let the operating point converge at slow, where
* gmin and source stepping stop at the bench's clock buffer.
.option method=gear reltol=1e-4 rshunt=1e10

* ------------------------------------------------------------------
* Supply and stimulus
* ------------------------------------------------------------------
.param tc    = 28.41n
.param tedge = 150p
.param ten   = {2n + 3*tc + 0.4n}
.param tdis  = {2n + 9*tc + 0.4n}

Vdd     vdd     0  {vdd}
Vbench  vbench  0  {vdd}
Vclk    clk_src 0  PULSE(0 {vdd} 2n {tedge} {tedge} {tc/2 - tedge} {tc})
Ven     en_src  0  PWL(0 0 {ten} 0 {ten + tedge} {vdd} {tdis} {vdd} {tdis + tedge} 0)
XclkBuf CLK     clk_src vbench 0 sg13g2_buf_4
XenBuf  EN      en_src  vbench 0 sg13g2_buf_1

* ------------------------------------------------------------------
* Block and switch loads
* ------------------------------------------------------------------
Xdut vdd 0 CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB STROBE kos_clockgen

Cp1   P1     0 300f
Cp2   P2     0 300f
Cp1b  P1B    0 150f
Cp2b  P2B    0 150f
Cp1e  P1E    0 150f
Cp2e  P2E    0 150f
Cp1eb P1EB   0 150f
Cp2eb P2EB   0 150f
Cst   STROBE 0 80f

* The enable flop has no reset, so the run starts from the stopped state.
.ic v(xdut.en_run)=0

.save v(CLK) v(P1) v(P2) v(P1B) v(P2B) v(P1E) v(P2E) v(STROBE) i(Vdd)
.tran 20p 330n

* ------------------------------------------------------------------
* Steady cycle from the rising CLK edge at 6 periods
* ------------------------------------------------------------------
.param tmid = {2n + 6*tc - 2n}
.param lo   = {0.1*vdd}
.param mid  = {0.5*vdd}
.param hi   = {0.9*vdd}

.meas tran t_p1f    WHEN v(P1)={mid}     FALL=1 TD={tmid}
.meas tran t_p2r    WHEN v(P2)={mid}     RISE=1 TD={tmid}
.meas tran t_p2f    WHEN v(P2)={mid}     FALL=1 TD={tmid}
.meas tran t_p1r    WHEN v(P1)={mid}     RISE=1 TD={tmid}
.meas tran t_p1f2   WHEN v(P1)={mid}     FALL=2 TD={tmid}
.meas tran t_p2ef   WHEN v(P2E)={mid}    FALL=1 TD={tmid}
.meas tran t_p2er   WHEN v(P2E)={mid}    RISE=1 TD={tmid}
.meas tran t_p1ef   WHEN v(P1E)={mid}    FALL=1 TD={tmid}
.meas tran t_p1er   WHEN v(P1E)={mid}    RISE=1 TD={tmid}
.meas tran t_p1ef2  WHEN v(P1E)={mid}    FALL=2 TD={tmid}
.meas tran t_str    WHEN v(STROBE)={mid} RISE=1 TD={tmid}
.meas tran t_stf    WHEN v(STROBE)={mid} FALL=1 TD={tmid}

.meas tran p1_ns     PARAM='(t_p1f2 - t_p1r) * 1e9'
.meas tran p2_ns     PARAM='(t_p2f - t_p2r) * 1e9'
.meas tran p1e_ns    PARAM='(t_p1ef2 - t_p1er) * 1e9'
.meas tran p2e_ns    PARAM='(t_p2ef - t_p2er) * 1e9'
.meas tran gap12_ns  PARAM='(t_p2r - t_p1f) * 1e9'
.meas tran gap21_ns  PARAM='(t_p1r - t_p2f) * 1e9'
.meas tran early_ns  PARAM='(t_p2f - t_p2ef) * 1e9'
.meas tran early1_ns PARAM='(t_p1f - t_p1ef) * 1e9'
.meas tran late_ns   PARAM='(t_p2er - t_p2r) * 1e9'
.meas tran late1_ns  PARAM='(t_p1er - t_p1r) * 1e9'

* CLK duty range that keeps every phase, early ones included, 12 ns wide
.meas tran duty_min_pct PARAM='100 * (12n + tc/2 - min(p2_ns, p2e_ns) * 1n) / tc'
.meas tran duty_max_pct PARAM='100 - 100 * (12n + tc/2 - min(p1_ns, p1e_ns) * 1n) / tc'

* Gaps with both phases below 10 % of the supply
.meas tran t_p1f10  WHEN v(P1)={lo}      FALL=1 TD={tmid}
.meas tran t_p2r10  WHEN v(P2)={lo}      RISE=1 TD={tmid}
.meas tran t_p2f10  WHEN v(P2)={lo}      FALL=1 TD={tmid}
.meas tran t_p1r10  WHEN v(P1)={lo}      RISE=1 TD={tmid}
.meas tran t_stf10  WHEN v(STROBE)={lo}  FALL=1 TD={tmid + 15n}
.meas tran t_p2r10b WHEN v(P2)={lo}      RISE=1 TD={tmid + 15n}

.meas tran clear12_ns      PARAM='(t_p2r10 - t_p1f10) * 1e9'
.meas tran clear21_ns      PARAM='(t_p1r10 - t_p2f10) * 1e9'
.meas tran strobe_clear_ns PARAM='(t_p2r10b - t_stf10) * 1e9'

* Strobe against P2 and P1
.meas tran strobe_delay_ns PARAM='(t_str - t_p2f) * 1e9'
.meas tran strobe_hold_ns  PARAM='(t_stf - t_p1f) * 1e9'

* ------------------------------------------------------------------
* Edges, 10 to 90 %
* ------------------------------------------------------------------
.meas tran p2_rise  TRIG v(P2)     VAL={lo} RISE=1 TD={tmid} TARG v(P2)     VAL={hi} RISE=1 TD={tmid}
.meas tran p2_fall  TRIG v(P2)     VAL={hi} FALL=1 TD={tmid} TARG v(P2)     VAL={lo} FALL=1 TD={tmid}
.meas tran p1_rise  TRIG v(P1)     VAL={lo} RISE=1 TD={tmid} TARG v(P1)     VAL={hi} RISE=1 TD={tmid}
.meas tran p1_fall  TRIG v(P1)     VAL={hi} FALL=1 TD={tmid} TARG v(P1)     VAL={lo} FALL=1 TD={tmid}
.meas tran p2b_rise TRIG v(P2B)    VAL={lo} RISE=1 TD={tmid} TARG v(P2B)    VAL={hi} RISE=1 TD={tmid}
.meas tran p2b_fall TRIG v(P2B)    VAL={hi} FALL=1 TD={tmid} TARG v(P2B)    VAL={lo} FALL=1 TD={tmid}
.meas tran p2e_rise TRIG v(P2E)    VAL={lo} RISE=1 TD={tmid} TARG v(P2E)    VAL={hi} RISE=1 TD={tmid}
.meas tran p2e_fall TRIG v(P2E)    VAL={hi} FALL=1 TD={tmid} TARG v(P2E)    VAL={lo} FALL=1 TD={tmid}
.meas tran st_rise  TRIG v(STROBE) VAL={lo} RISE=1 TD={tmid} TARG v(STROBE) VAL={hi} RISE=1 TD={tmid}
.meas tran st_fall  TRIG v(STROBE) VAL={hi} FALL=1 TD={tmid} TARG v(STROBE) VAL={lo} FALL=1 TD={tmid}

.meas tran edge_phase PARAM='max(max(p1_rise, p1_fall), max(p2_rise, p2_fall))'
.meas tran edge_other PARAM='max(max(max(p2b_rise, p2b_fall), max(p2e_rise, p2e_fall)), max(st_rise, st_fall))'
.meas tran edge_ps    PARAM='1e12 * max(edge_phase, edge_other)'

* Complement lead at 50 %
.meas tran t_p2bf  WHEN v(P2B)={mid} FALL=1 TD={tmid}
.meas tran skew_ns PARAM='(t_p2r - t_p2bf) * 1e9'

* ------------------------------------------------------------------
* Enable and disable
* ------------------------------------------------------------------
.meas tran t_p2r_first WHEN v(P2)={mid}     RISE=1 TD={ten}
.meas tran t_p2f_first WHEN v(P2)={mid}     FALL=1 TD={ten}
.meas tran t_str_first WHEN v(STROBE)={mid} RISE=1 TD={ten}
.meas tran t_stf_first WHEN v(STROBE)={mid} FALL=1 TD={ten}

.meas tran p2_first_ns     PARAM='(t_p2f_first - t_p2r_first) * 1e9'
.meas tran strobe_first_ns PARAM='(t_stf_first - t_str_first) * 1e9'

.meas tran p2_max_start MAX v(P2)     FROM=0                TO={ten + 10n}
.meas tran p2_max_stop  MAX v(P2)     FROM={tdis + 2*tc}    TO=330n
.meas tran p2e_max_stop MAX v(P2E)    FROM={tdis + 2*tc}    TO=330n
.meas tran st_max_stop  MAX v(STROBE) FROM={tdis + 2*tc}    TO=330n
.meas tran p1_min_stop  MIN v(P1)     FROM={tdis + 2*tc}    TO=330n
.meas tran p1e_min_stop MIN v(P1E)    FROM={tdis + 2*tc}    TO=330n

* ------------------------------------------------------------------
* Supply current over whole periods
* ------------------------------------------------------------------
.meas tran idd_run     AVG i(Vdd) FROM={2n + 5*tc}       TO={2n + 8*tc}
.meas tran idd_stopped AVG i(Vdd) FROM={2n + 10*tc + 1n} TO={2n + 11*tc + 1n}
.meas tran idd_ma      PARAM='-idd_run * 1e3'
.meas tran idd_stop_ua PARAM='-idd_stopped * 1e6'

.end
