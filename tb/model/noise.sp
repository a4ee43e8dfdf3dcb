kosmash model: sampled noise of the stage-1 integrator (estimate)
*------------------------------------------------------------------------------
* noise.sp   stage-1 thermal noise for the model
*------------------------------------------------------------------------------
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/ip/kos_ota.spice"
.include "$ROOT/ip/kos_cmfb.spice"
.option method=gear reltol=1e-4

*==============================================================================
* supplies, references and bias
*==============================================================================
VDD    vdd    0     {vdd}
IREF   0      iref  10u
REN    vdd    en    1k
XBIAS  vdd 0 iref en vbp vbpc vbnc vbn vcmi kos_bias
XRC1   vdd    vcmo  0    rppd w=2u l=6u b=0
XRC2   vcmo   0     0    rppd w=2u l=6u b=0
VRP    srefp  0     {0.75*vdd}
RRP    srefp  vrefp 300                                    $ ladder Thevenin estimate
VRN    srefn  0     {0.25*vdd}
RRN    srefn  vrefn 300                                    $ ladder Thevenin estimate
VAC    acin   0     dc 0 ac 1
RAC    acin   0     1k
BTEMP  tnode  0     v = temper
RTEMP  tnode  0     1k

* static CMFB phases
RPH1   ph1    vdd   1k
RPH1B  ph1b   0     1k
RPH0   ph0    0     1k
RPH0B  ph0b   vdd   1k

*==============================================================================
* P2 integrate, Y1 low
*==============================================================================
XOTAA  vdd 0 agp agn aop aon acmc vbp vbpc vbnc vbn kos_ota
XCMFA  vdd 0 aop aon vcmo vbn ph1 ph1b ph0 ph0b ph0 ph0b acmc kos_cmfb
BCMA   acms   0     v = v(vbn) + 0.5*(v(aop) + v(aon)) - v(vcmo)
LCMA   acms   acmc  1e6

* The virtual grounds get their DC through 1 MH chokes from sources that
* hold the differential output at zero, so that a mismatch offset cannot
* rail the output. The chokes are open at every noise frequency.
BGPA   agps   0     v = v(vcmi) - 0.5*(v(aop) - v(aon))
BGNA   agns   0     v = v(vcmi) + 0.5*(v(aop) - v(aon))
LGPA   agps   agp   1e6
LGNA   agns   agn   1e6

XCIPA  agn    aop   cap_cmim w=23u l=23u                  $ Ci1, 800 fF
XCINA  agp    aon   cap_cmim w=23u l=23u
XCSPA  atn    abn   cap_cmim w=11.5u l=11.5u              $ Cs1, 200 fF
XCSNA  atp    abp   cap_cmim w=11.5u l=11.5u
XMVPA  atn    vdd   agn   0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMVNA  atp    vdd   agp   0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDPA  abn    vdd   vrefn 0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDNA  abp    0     vrefp vdd  sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
CWGPA  agp    0     10f                                    $ wire estimate
CWGNA  agn    0     10f                                    $ wire estimate
CLAPA  aop    0     30f                                    $ latch input and wire estimate
CLANA  aon    0     30f                                    $ latch input and wire estimate

* Difference of the two Cs1 voltages, the charge that P2E freezes
BQA    aq     0     v = v(atn) - v(abn) - v(atp) + v(abp)

*==============================================================================
* P1 hold, V1 sampled on the stage-2 Ca
*==============================================================================
XOTAB  vdd 0 bgp bgn bop bon bcmc vbp vbpc vbnc vbn kos_ota
XCMFB  vdd 0 bop bon vcmo vbn ph0 ph0b ph1 ph1b ph0 ph0b bcmc kos_cmfb
BCMB   bcms   0     v = v(vbn) + 0.5*(v(bop) + v(bon)) - v(vcmo)
LCMB   bcms   bcmc  1e6
BGPB   bgps   0     v = v(vcmi) - 0.5*(v(bop) - v(bon))
BGNB   bgns   0     v = v(vcmi) + 0.5*(v(bop) - v(bon))
LGPB   bgps   bgp   1e6
LGNB   bgns   bgn   1e6
XCIPB  bgn    bop   cap_cmim w=23u l=23u
XCINB  bgp    bon   cap_cmim w=23u l=23u
CWGPB  bgp    0     10f                                    $ wire estimate
CWGNB  bgn    0     10f                                    $ wire estimate
CLAPB  bop    0     30f                                    $ latch input and wire estimate
CLANB  bon    0     30f                                    $ latch input and wire estimate
RSAPB  bop    bap   500                                    $ bootstrapped switch estimate
RSANB  bon    ban   500
XCAPB  bap    bat   cap_cmim w=16.3u l=16.3u              $ Ca, 400 fF
XCANB  ban    bant  cap_cmim w=16.3u l=16.3u
XMTPB  bat    vdd   vcmi  0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMTNB  bant   vdd   vcmi  0    sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
BQB    bq     0     v = v(bap) - v(bat) - v(ban) + v(bant)

*==============================================================================
* noise runs
*==============================================================================
* Sampled variances of the Cs1 charge in P2 and of the stage-2 sample in P1,
* an estimate. The input referral is in kosmash.noise.
.control
set num_threads=1
op
set home = $curplot
noise v(aq) vac dec 20 1k 100g
set p2_plot = $curplot
noise v(bq) vac dec 20 1k 100g
set p1_plot = $curplot
noise v(vcmo) vac lin 1 1meg 1meg
set rppd_plot = $curplot

* A .noise run where rppd makes no noise reads low, so its level is kept.
setplot $home
let temp_c = v(tnode)
let vsup = v(vdd)
let cs_farad = 200.2e-15
let p2_var = {$p2_plot}.onoise_total^2
let p1_var = {$p1_plot}.onoise_total^2
let rppd_nv = 1e9*{$rppd_plot}.onoise_spectrum
let vout1 = v(aop) - v(aon)
let vout2 = v(bop) - v(bon)
print temp_c vsup cs_farad p2_var p1_var rppd_nv vout1 vout2 > noise.txt
.endc
.end
