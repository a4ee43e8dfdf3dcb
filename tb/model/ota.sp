kosmash model: OTA gain, loop bandwidth and slew rate of both integrators in P2
*------------------------------------------------------------------------------
* ota.sp   gain, time constant and slew rate of each stage
*------------------------------------------------------------------------------
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/ip/kos_ota.spice"
.include "$ROOT/ip/kos_cmfb.spice"
* No noopiter here: with it, the operating point of the AC runs at typical
* converged with the bias off.
.option method=gear reltol=1e-4

.param vr = {vdd/2}

*==============================================================================
* supplies, references and bias
*==============================================================================
VDD    vdd    0     {vdd}
IREF   0      iref  10u
REN    vdd    en    1k
XBIAS  vdd 0 iref en vbp vbpc vbnc vbn vcmi kos_bias

* The ladder levels are ideal sources here. kos_ladder took a third of the
* run and moved no result by more than 0.03% at slow.
VRN    vrefn  0     {vdd/4}
VT10   t10    0     {vdd/4 + vr*10/32}
VT12   t12    0     {vdd/4 + vr*12/32}
VT14   t14    0     {vdd/4 + vr*14/32}
VCMO   vcmo   0     {vdd/2}
VT18   t18    0     {vdd/4 + vr*18/32}
VT20   t20    0     {vdd/4 + vr*20/32}
VT22   t22    0     {vdd/4 + vr*22/32}
VRP    vrefp  0     {3*vdd/4}

* static CMFB phases, PA on in P2
RPH1   ph1    vdd   1k
RPH1B  ph1b   0     1k
RPH0   ph0    0     1k
RPH0B  ph0b   vdd   1k

*==============================================================================
* loop probes and DC feedback
*==============================================================================
* Each integrator is set up in P2 as in the stability testbench, with the
* loop broken at the OTA inputs by a voltage and a current probe. The virtual
* grounds get their DC through 1 Gohm from sources that hold the
* differential output at zero, so that an offset from mismatch cannot rail
* the output. CMC gets the refresh level of the switched CMFB through
* 1 Mohm, low against the leakage of its off switches. The stability
* testbench uses 1 MH chokes here, but with them the slew transient stopped
* at its first step at three of five corners and samples.
*
* The gain is the open-loop gain at 10 kHz, within 0.05 dB of the secant
* between outputs of +Vr/4 and -Vr/4 at slow and typical. The slew rate is
* the steepest output slope after a plate step near the largest of
* operation. A step half as large again raised it by 2.5% in stage 1, which
* slews, and by 28% in stage 2, which stays close to linear at this size.

*==============================================================================
* stage 1, kos_ota with its P2 loads
*==============================================================================
XOTAa  vdd 0 axp axn aop aon acx vbp vbpc vbnc vbn kos_ota
XCMFa  vdd 0 aop aon vcmo vbn ph1 ph1b ph0 ph0b ph0 ph0b acy kos_cmfb

VPPa   axp    ayp   dc 0 ac 0
VPNa   axn    ayn   dc 0 ac 0 180
IPPa   0      axp   dc 0 ac 0
IPNa   0      axn   dc 0 ac 0 180
VPCa   acx    acy   dc 0 ac 0
IPCa   0      acx   dc 0 ac 0
BGPa   agps   0     v = v(vcmi) - 0.5*(v(aop) - v(aon))
BGNa   agns   0     v = v(vcmi) + 0.5*(v(aop) - v(aon))
RGPa   agps   ayp   1e9
RGNa   agns   ayn   1e9
BCMa   acs    0     v = v(vbn) + 0.5*(v(aop) + v(aon)) - v(vcmo)
RCMa   acs    acx   1e6
XCIPa  ayn    aop   cap_cmim w=23u l=23u                  $ Ci1, 800 fF
XCINa  ayp    aon   cap_cmim w=23u l=23u
CWGPa  ayp    0     10f                                    $ wire estimate
CWGNa  ayn    0     10f                                    $ wire estimate
RVPa   ayn    atn   500                                    $ virtual-ground switch
RVNa   ayp    atp   500
XCSPa  atn    abn   cap_cmim w=11.5u l=11.5u              $ Cs1, 200 fF
XCSNa  atp    abp   cap_cmim w=11.5u l=11.5u
RDPa   abn    sdpa  700                                    $ DAC switch and ladder end
RDNa   abp    sdna  700
CWBPa  abn    0     10f                                    $ wire estimate
CWBNa  abp    0     10f                                    $ wire estimate
XLATa  vdd 0 aop aon vcmo vcmo 0 aq aqb kos_latch          $ stage-1 latch, in reset during P2
CWOPa  aop    0     60f                                    $ wire estimate, in kos_int1 and to stage 2
CWONa  aon    0     60f                                    $ wire estimate, in kos_int1 and to stage 2

* DAC plates, the largest step of operation (X = +Vr sampled, Y1 high)
VDPa   sdpa   0     pwl(0 {vr/2} 1n {vr/2} 1.15n {-vr/2})
VDNa   sdna   0     pwl(0 {-vr/2} 1n {-vr/2} 1.15n {vr/2})

*==============================================================================
* stage 2, kos_ota2 with its P2 loads
*==============================================================================
XOTAc  vdd 0 cxp cxn cop con ccx vbp vbpc vbnc vbn kos_ota2
XCMFc  vdd 0 cop con vcmo vrefp vrefn vbn ph0 ph0b ph1 ph1b ph0 ph0b ccy kos_cmfb2

VPPc   cxp    cyp   dc 0 ac 0
VPNc   cxn    cyn   dc 0 ac 0 180
IPPc   0      cxp   dc 0 ac 0
IPNc   0      cxn   dc 0 ac 0 180
VPCc   ccx    ccy   dc 0 ac 0
IPCc   0      ccx   dc 0 ac 0
BGPc   cgps   0     v = v(vcmi) - 0.5*(v(cop) - v(con))
BGNc   cgns   0     v = v(vcmi) + 0.5*(v(cop) - v(con))
RGPc   cgps   cyp   1e9
RGNc   cgns   cyn   1e9
BCMc   ccs    0     v = v(vbn) + 0.5*(v(cop) + v(con)) - v(vcmo)
RCMc   ccs    ccx   1e6
XCIPc  cyn    cop   cap_cmim w=11.5u l=11.5u              $ Ci2, 200 fF
XCINc  cyp    con   cap_cmim w=11.5u l=11.5u
CWGPc  cyp    0     15f                                    $ wire estimate
CWGNc  cyn    0     15f                                    $ wire estimate
RVPc   cyn    ctn   300                                    $ virtual-ground switch
RVNc   cyp    ctp   300
CWTPc  ctn    0     20f                                    $ wire estimate
CWTNc  ctp    0     20f                                    $ wire estimate
XCAPc  ctn    can   cap_cmim w=16.3u l=16.3u              $ Ca, 400 fF
XCANc  ctp    cap   cap_cmim w=16.3u l=16.3u
RSAc   can    cap   1k                                     $ Ca plates shorted through a bootstrapped switch
RDCc   can    vcmo  1e12                                   $ DC level of the shorted plates
XCBPc  ctn    cbn   cap_cmim w=5.72u l=5.72u              $ Cb, 50 fF
XCBNc  ctp    cbp   cap_cmim w=5.72u l=5.72u
XCCPc  ctn    ccn   cap_cmim w=5.72u l=5.72u              $ Cc, 50 fF
XCCNc  ctp    ccp   cap_cmim w=5.72u l=5.72u
RBPc   cbn    sdpc  1k                                     $ level switches and ladder
RBNc   cbp    sdnc  1k
RCPc   ccn    sdpc  1k
RCNc   ccp    sdnc  1k
* the seven flash latches, in reset during P2
XL1c   vdd 0 cop con t10 t22 0 c1q c1b kos_latch
XL2c   vdd 0 cop con t12 t20 0 c2q c2b kos_latch
XL3c   vdd 0 cop con t14 t18 0 c3q c3b kos_latch
XL4c   vdd 0 cop con vcmo vcmo 0 c4q c4b kos_latch
XL5c   vdd 0 cop con t18 t14 0 c5q c5b kos_latch
XL6c   vdd 0 cop con t20 t12 0 c6q c6b kos_latch
XL7c   vdd 0 cop con t22 t10 0 c7q c7b kos_latch
CWOPc  cop    0     30f                                    $ wire estimate
CWONc  con    0     30f                                    $ wire estimate

* Cb and Cc plates, both across the full span, an output step of about
* 0.85 Vr, near the largest of operation
VDPc   sdpc   0     pwl(0 {vr/2} 1n {vr/2} 1.15n {-vr/2})
VDNc   sdnc   0     pwl(0 {-vr/2} 1n {-vr/2} 1.15n {vr/2})

* The SR stages of the latches are bistable. At one mismatch sample at
* slow no operating point converged until ngspice fell back to a transient
* one, which the run rejects, so each latch starts from a decided state.
* At another sample this start failed where the default one converged, so
* the parameter run retries without the .nodeset. Where both converge,
* they give the same operating point.
.nodeset v(aq)=0 v(aqb)={vdd} v(c1q)=0 v(c1b)={vdd} v(c2q)=0 v(c2b)={vdd} v(c3q)=0 v(c3b)={vdd}
+ v(c4q)=0 v(c4b)={vdd} v(c5q)=0 v(c5b)={vdd} v(c6q)=0 v(c6b)={vdd} v(c7q)=0 v(c7b)={vdd}

*==============================================================================
* runs
*==============================================================================
.control
set num_threads=1

* loop gain, voltage probe then current probe
alter @vppa[acmag] = 1
alter @vpna[acmag] = 1
alter @vppc[acmag] = 1
alter @vpnc[acmag] = 1
ac dec 20 10k 10g
set voltage = $curplot
alter @vppa[acmag] = 0
alter @vpna[acmag] = 0
alter @vppc[acmag] = 0
alter @vpnc[acmag] = 0
alter @ippa[acmag] = 1
alter @ipna[acmag] = 1
alter @ippc[acmag] = 1
alter @ipnc[acmag] = 1
ac dec 20 10k 10g

* The time constant is 1/(2 pi f) at the unity-gain frequency of the loop.
let tv = -({$voltage}.v(ayp) - {$voltage}.v(ayn))/({$voltage}.v(axp) - {$voltage}.v(axn))
let ti = (i(vppa) - i(vpna))/(2 - i(vppa) + i(vpna))
let loop1 = db(1/(1/(1 + tv) + 1/(1 + ti)) - 1)
let tv = -({$voltage}.v(cyp) - {$voltage}.v(cyn))/({$voltage}.v(cxp) - {$voltage}.v(cxn))
let ti = (i(vppc) - i(vpnc))/(2 - i(vppc) + i(vpnc))
let loop2 = db(1/(1/(1 + tv) + 1/(1 + ti)) - 1)
let open1 = abs(({$voltage}.v(aop) - {$voltage}.v(aon))/({$voltage}.v(axp) - {$voltage}.v(axn)))
let open2 = abs(({$voltage}.v(cop) - {$voltage}.v(con))/({$voltage}.v(cxp) - {$voltage}.v(cxn)))
meas ac unity1 when loop1=0 fall=last
meas ac unity2 when loop2=0 fall=last
let gain1 = open1[0]
let gain2 = open2[0]
let loop1_low = loop1[0]
let loop2_low = loop2[0]
let tau1 = 1/(2*pi*unity1)
let tau2 = 1/(2*pi*unity2)
set loop = $curplot

* slew rate, after the plate edge
alter @ippa[acmag] = 0
alter @ipna[acmag] = 0
alter @ippc[acmag] = 0
alter @ipnc[acmag] = 0
tran 50p 6n
let after = time gt 1.3n
let slew1 = vecmax(deriv(v(aop) - v(aon))*after)
let slew2 = vecmax(deriv(v(cop) - v(con))*after)
let last = length(time) - 1
let step1 = v(aop)[last] - v(aon)[last] - v(aop)[0] + v(aon)[0]
let step2 = v(cop)[last] - v(con)[last] - v(cop)[0] + v(con)[0]
let gain1 = {$loop}.gain1
let gain2 = {$loop}.gain2
let loop1_low = {$loop}.loop1_low
let loop2_low = {$loop}.loop2_low
let tau1 = {$loop}.tau1
let tau2 = {$loop}.tau2
print gain1 gain2 loop1_low loop2_low tau1 tau2 slew1 slew2 step1 step2 > ota.txt
.endc
.end
