kosmash stability: loop phase margins of both integrators in both phases
*------------------------------------------------------------------------------
* stability.sp   differential and common-mode loop margins
*------------------------------------------------------------------------------
.include "$ROOT/ip/kos_ota.spice"
.include "$ROOT/ip/kos_cmfb.spice"
.include "$ROOT/ip/kos_ota2.spice"
.include "$ROOT/ip/kos_cmfb2.spice"
.include "$ROOT/ip/kos_flash.spice"
.option method=gear reltol=1e-4

*==============================================================================
* supplies, references and bias
*==============================================================================
VDD    vdd    0     {vdd}
IREF   0      iref  10u
REN    vdd    en    1k
XBIAS  vdd 0 iref en vbp vbpc vbnc vbn vcmi kos_bias
XLAD   vdd 0 vdd vrefn t2 t6 t10 t12 t14 vcmo t18 t20 t22 t26 t30 vrefp kos_ladder

* static CMFB phases, PA on in P2 and PB on in P1
RPH1   ph1    vdd   1k
RPH1B  ph1b   0     1k
RPH0   ph0    0     1k
RPH0B  ph0b   vdd   1k

*==============================================================================
* probes
*==============================================================================
* Each loop is broken at the OTA inputs (differential, antisymmetric pair) and
* at CMC (common mode) with a voltage and a current probe, and the two runs
* are combined as 1/(1+T) = 1/(1+Tv) + 1/(1+Ti). The virtual grounds get
* their DC from VCMI and CMC its refresh level through 1 MH chokes.
*
* The latches are real instances in P2, where the strobe is low. In P1 they
* have decided, so each latch input is its measured admittance in that state.
* A flash input is 15 kohm in series with 280 fF (ac on one decided kos_latch
* from 10 to 50 MHz, within 10 fF at every corner). The switches are
* resistors, because a bootstrapped switch has no boosted gate at an
* operating point.

*==============================================================================
* stage 1, P2 integrate
*==============================================================================
XOTAa  vdd 0 axp axn aop aon acx vbp vbpc vbnc vbn kos_ota
XCMFa  vdd 0 aop aon vcmo vbn ph1 ph1b ph0 ph0b ph0 ph0b acy kos_cmfb

VPPa   axp   ayp   dc 0 ac 0
VPNa   axn   ayn   dc 0 ac 0 180
IPPa   0      axp   dc 0 ac 0
IPNa   0      axn   dc 0 ac 0 180
VPCa   acx   acy   dc 0 ac 0
IPCa   0      acx   dc 0 ac 0
LGPa   vcmi   ayp   1e6
LGNa   vcmi   ayn   1e6
BCMa   acs   0      v = v(vbn) + 0.5*(v(aop) + v(aon)) - v(vcmo)
LCMa   acs   acx   1e6
XCIPa  ayn   aop   cap_cmim w=23u l=23u                       $ Ci1, 800 fF
XCINa  ayp   aon   cap_cmim w=23u l=23u
CWGPa  ayp   0      10f                                        $ wire estimate
CWGNa  ayn   0      10f                                        $ wire estimate
RVPa   ayn   atn   500                                        $ virtual-ground switch
RVNa   ayp   atp   500
XCSPa  atn   abn   cap_cmim w=11.5u l=11.5u                   $ Cs1, 200 fF
XCSNa  atp   abp   cap_cmim w=11.5u l=11.5u
RDPa   abn   0      700                                        $ DAC switch and ladder end
RDNa   abp   0      700
CWBPa  abn   0      10f                                        $ wire estimate
CWBNa  abp   0      10f                                        $ wire estimate
XLATa  vdd 0 aop aon vcmo vcmo 0 aq aqb kos_latch
CWOPa  aop   0      60f                                        $ wire estimate, in kos_int1 and to stage 2
CWONa  aon   0      60f                                        $ wire estimate, in kos_int1 and to stage 2

*==============================================================================
* stage 1, P1 hold
*==============================================================================
XOTAb  vdd 0 bxp bxn bop bon bcx vbp vbpc vbnc vbn kos_ota
XCMFb  vdd 0 bop bon vcmo vbn ph0 ph0b ph1 ph1b ph0 ph0b bcy kos_cmfb

VPPb   bxp   byp   dc 0 ac 0
VPNb   bxn   byn   dc 0 ac 0 180
IPPb   0      bxp   dc 0 ac 0
IPNb   0      bxn   dc 0 ac 0 180
VPCb   bcx   bcy   dc 0 ac 0
IPCb   0      bcx   dc 0 ac 0
LGPb   vcmi   byp   1e6
LGNb   vcmi   byn   1e6
BCMb   bcs   0      v = v(vbn) + 0.5*(v(bop) + v(bon)) - v(vcmo)
LCMb   bcs   bcx   1e6
XCIPb  byn   bop   cap_cmim w=23u l=23u                       $ Ci1, 800 fF
XCINb  byp   bon   cap_cmim w=23u l=23u
CWGPb  byp   0      10f                                        $ wire estimate
CWGNb  byn   0      10f                                        $ wire estimate
RLTPb  bop   blp     10k                                        $ decided latch input
CLTPb  blp   0      205f
RLTNb  bon   bln     10k
CLTNb  bln   0      205f
CWOPb  bop   0      60f                                        $ wire estimate, in kos_int1 and to stage 2
CWONb  bon   0      60f                                        $ wire estimate, in kos_int1 and to stage 2
RSAPb  bop   bap   500                                        $ stage-2 sampling switch
RSANb  bon   ban   500
XCAPb  bap   bat   cap_cmim w=16.3u l=16.3u                   $ Ca, 400 fF
XCANb  ban   banx  cap_cmim w=16.3u l=16.3u
RTAPb  bat   0      500                                        $ top plate to VCMI
RTANb  banx  0      500

*==============================================================================
* stage 2, P2 integrate
*==============================================================================
XOTAc  vdd 0 cxp cxn cop con ccx vbp vbpc vbnc vbn kos_ota2
XCMFc  vdd 0 cop con vcmo vrefp vrefn vbn ph0 ph0b ph1 ph1b ph0 ph0b ccy kos_cmfb2

VPPc   cxp   cyp   dc 0 ac 0
VPNc   cxn   cyn   dc 0 ac 0 180
IPPc   0      cxp   dc 0 ac 0
IPNc   0      cxn   dc 0 ac 0 180
VPCc   ccx   ccy   dc 0 ac 0
IPCc   0      ccx   dc 0 ac 0
LGPc   vcmi   cyp   1e6
LGNc   vcmi   cyn   1e6
BCMc   ccs   0      v = v(vbn) + 0.5*(v(cop) + v(con)) - v(vcmo)
LCMc   ccs   ccx   1e6
XCIPc  cyn   cop   cap_cmim w=11.5u l=11.5u                   $ Ci2, 200 fF
XCINc  cyp   con   cap_cmim w=11.5u l=11.5u
CWGPc  cyp   0      15f                                        $ wire estimate
CWGNc  cyn   0      15f                                        $ wire estimate
RVPc   cyn   ctn   300                                        $ virtual-ground switch
RVNc   cyp   ctp   300
CWTPc  ctn   0      20f                                        $ wire estimate
CWTNc  ctp   0      20f                                        $ wire estimate
XCAPc  ctn   can   cap_cmim w=16.3u l=16.3u                   $ Ca, 400 fF
XCANc  ctp   cap   cap_cmim w=16.3u l=16.3u
RSAc   can   cap   1k                                         $ Ca plates shorted through a bootstrapped switch
RDCc   can   vcmo  1e12                                       $ DC level of the shorted plates
XCBPc  ctn   cbn   cap_cmim w=5.72u l=5.72u                   $ Cb, 50 fF
XCBNc  ctp   cbp   cap_cmim w=5.72u l=5.72u
XCCPc  ctn   ccn   cap_cmim w=5.72u l=5.72u                   $ Cc, 50 fF
XCCNc  ctp   ccp   cap_cmim w=5.72u l=5.72u
RBPc   cbn   0      1k                                         $ level switches and ladder
RBNc   cbp   0      1k
RCPc   ccn   0      1k
RCNc   ccp   0      1k
XFLc   vdd 0 cop con t10 t12 t14 vcmo t18 t20 t22 0
+      ct1 ct2 ct3 ct4 ct5 ct6 ct7 cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 kos_flash
CWOPc  cop   0      30f                                        $ wire estimate
CWONc  con   0      30f                                        $ wire estimate

*==============================================================================
* stage 2, P1 hold
*==============================================================================
XOTAd  vdd 0 dxp dxn dop don dcx vbp vbpc vbnc vbn kos_ota2
XCMFd  vdd 0 dop don vcmo vrefp vrefn vbn ph1 ph1b ph0 ph0b ph0 ph0b dcy kos_cmfb2

VPPd   dxp   dyp   dc 0 ac 0
VPNd   dxn   dyn   dc 0 ac 0 180
IPPd   0      dxp   dc 0 ac 0
IPNd   0      dxn   dc 0 ac 0 180
VPCd   dcx   dcy   dc 0 ac 0
IPCd   0      dcx   dc 0 ac 0
LGPd   vcmi   dyp   1e6
LGNd   vcmi   dyn   1e6
BCMd   dcs   0      v = v(vbn) + 0.5*(v(dop) + v(don)) - v(vcmo)
LCMd   dcs   dcx   1e6
XCIPd  dyn   dop   cap_cmim w=11.5u l=11.5u                   $ Ci2, 200 fF
XCINd  dyp   don   cap_cmim w=11.5u l=11.5u
CWGPd  dyp   0      15f                                        $ wire estimate
CWGNd  dyn   0      15f                                        $ wire estimate
RLTPd  dop   dlp     2.14k                                      $ seven decided latch inputs
CLTPd  dlp   0      1.96p
RLTNd  don   dln     2.14k
CLTNd  dln   0      1.96p
CWOPd  dop   0      30f                                        $ wire estimate
CWONd  don   0      30f                                        $ wire estimate

*==============================================================================
* runs
*==============================================================================
.control
save all
op

* differential, voltage probe
alter @vppa[acmag] = 1
alter @vpna[acmag] = 1
alter @vppb[acmag] = 1
alter @vpnb[acmag] = 1
alter @vppc[acmag] = 1
alter @vpnc[acmag] = 1
alter @vppd[acmag] = 1
alter @vpnd[acmag] = 1
ac dec 40 10k 20g

* differential, current probe
alter @vppa[acmag] = 0
alter @vpna[acmag] = 0
alter @ippa[acmag] = 1
alter @ipna[acmag] = 1
alter @vppb[acmag] = 0
alter @vpnb[acmag] = 0
alter @ippb[acmag] = 1
alter @ipnb[acmag] = 1
alter @vppc[acmag] = 0
alter @vpnc[acmag] = 0
alter @ippc[acmag] = 1
alter @ipnc[acmag] = 1
alter @vppd[acmag] = 0
alter @vpnd[acmag] = 0
alter @ippd[acmag] = 1
alter @ipnd[acmag] = 1
ac dec 40 10k 20g

* common mode, voltage probe
alter @ippa[acmag] = 0
alter @ipna[acmag] = 0
alter @vpca[acmag] = 1
alter @ippb[acmag] = 0
alter @ipnb[acmag] = 0
alter @vpcb[acmag] = 1
alter @ippc[acmag] = 0
alter @ipnc[acmag] = 0
alter @vpcc[acmag] = 1
alter @ippd[acmag] = 0
alter @ipnd[acmag] = 0
alter @vpcd[acmag] = 1
ac dec 40 10k 20g

* common mode, current probe
alter @vpca[acmag] = 0
alter @ipca[acmag] = 1
alter @vpcb[acmag] = 0
alter @ipcb[acmag] = 1
alter @vpcc[acmag] = 0
alter @ipcc[acmag] = 1
alter @vpcd[acmag] = 0
alter @ipcd[acmag] = 1
ac dec 40 10k 20g

* loop gains and margins
let tv = -(ac1.v(ayp) - ac1.v(ayn))/(ac1.v(axp) - ac1.v(axn))
let ti = (ac2.i(vppa) - ac2.i(vpna))/(2 - ac2.i(vppa) + ac2.i(vpna))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tdb_a = db(t)
let tph_a = 180/pi*cph(t)
let tv = -ac3.v(acy)/ac3.v(acx)
let ti = ac4.i(vpca)/(1 - ac4.i(vpca))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let cdb_a = db(t)
let cph_a = 180/pi*cph(t)
let ph_a = -1e3
let cm_a = -1e3
meas ac ugf_int1_p2_hz when tdb_a=0 fall=last
meas ac ph_a find tph_a when tdb_a=0 fall=last
meas ac cm_ugf_int1_p2_hz when cdb_a=0 fall=last
meas ac cm_a find cph_a when cdb_a=0 fall=last
let pm_int1_p2_deg = 180 + ph_a
let cm_pm_int1_p2_deg = 180 + cm_a
echo "pm_int1_p2_deg = $&pm_int1_p2_deg"
echo "cm_pm_int1_p2_deg = $&cm_pm_int1_p2_deg"

let tv = -(ac1.v(byp) - ac1.v(byn))/(ac1.v(bxp) - ac1.v(bxn))
let ti = (ac2.i(vppb) - ac2.i(vpnb))/(2 - ac2.i(vppb) + ac2.i(vpnb))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tdb_b = db(t)
let tph_b = 180/pi*cph(t)
let tv = -ac3.v(bcy)/ac3.v(bcx)
let ti = ac4.i(vpcb)/(1 - ac4.i(vpcb))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let cdb_b = db(t)
let cph_b = 180/pi*cph(t)
let ph_b = -1e3
let cm_b = -1e3
meas ac ugf_int1_p1_hz when tdb_b=0 fall=last
meas ac ph_b find tph_b when tdb_b=0 fall=last
meas ac cm_ugf_int1_p1_hz when cdb_b=0 fall=last
meas ac cm_b find cph_b when cdb_b=0 fall=last
let pm_int1_p1_deg = 180 + ph_b
let cm_pm_int1_p1_deg = 180 + cm_b
echo "pm_int1_p1_deg = $&pm_int1_p1_deg"
echo "cm_pm_int1_p1_deg = $&cm_pm_int1_p1_deg"

let tv = -(ac1.v(cyp) - ac1.v(cyn))/(ac1.v(cxp) - ac1.v(cxn))
let ti = (ac2.i(vppc) - ac2.i(vpnc))/(2 - ac2.i(vppc) + ac2.i(vpnc))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tdb_c = db(t)
let tph_c = 180/pi*cph(t)
let tv = -ac3.v(ccy)/ac3.v(ccx)
let ti = ac4.i(vpcc)/(1 - ac4.i(vpcc))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let cdb_c = db(t)
let cph_c = 180/pi*cph(t)
let ph_c = -1e3
let cm_c = -1e3
meas ac ugf_int2_p2_hz when tdb_c=0 fall=last
meas ac ph_c find tph_c when tdb_c=0 fall=last
meas ac cm_ugf_int2_p2_hz when cdb_c=0 fall=last
meas ac cm_c find cph_c when cdb_c=0 fall=last
let pm_int2_p2_deg = 180 + ph_c
let cm_pm_int2_p2_deg = 180 + cm_c
echo "pm_int2_p2_deg = $&pm_int2_p2_deg"
echo "cm_pm_int2_p2_deg = $&cm_pm_int2_p2_deg"

let tv = -(ac1.v(dyp) - ac1.v(dyn))/(ac1.v(dxp) - ac1.v(dxn))
let ti = (ac2.i(vppd) - ac2.i(vpnd))/(2 - ac2.i(vppd) + ac2.i(vpnd))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let tdb_d = db(t)
let tph_d = 180/pi*cph(t)
let tv = -ac3.v(dcy)/ac3.v(dcx)
let ti = ac4.i(vpcd)/(1 - ac4.i(vpcd))
let t = 1/(1/(1 + tv) + 1/(1 + ti)) - 1
let cdb_d = db(t)
let cph_d = 180/pi*cph(t)
let ph_d = -1e3
let cm_d = -1e3
meas ac ugf_int2_p1_hz when tdb_d=0 fall=last
meas ac ph_d find tph_d when tdb_d=0 fall=last
meas ac cm_ugf_int2_p1_hz when cdb_d=0 fall=last
meas ac cm_d find cph_d when cdb_d=0 fall=last
let pm_int2_p1_deg = 180 + ph_d
let cm_pm_int2_p1_deg = 180 + cm_d
echo "pm_int2_p1_deg = $&pm_int2_p1_deg"
echo "cm_pm_int2_p1_deg = $&cm_pm_int2_p1_deg"

let pms = vector(4)
let pms[0] = pm_int1_p2_deg
let pms[1] = pm_int1_p1_deg
let pms[2] = pm_int2_p2_deg
let pms[3] = pm_int2_p1_deg
let pm_deg = vecmin(pms)
let cms = vector(4)
let cms[0] = cm_pm_int1_p2_deg
let cms[1] = cm_pm_int1_p1_deg
let cms[2] = cm_pm_int2_p2_deg
let cms[3] = cm_pm_int2_p1_deg
let cm_pm_deg = vecmin(cms)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end
