*------------------------------------------------------------------------------
* kos_bias.spice   OTA bias voltages and input common mode
*------------------------------------------------------------------------------
.subckt kos_bias VDD VSS IREF EN VBP VBPC VBNC VBN VCMI

* reference diode
XMR    IREF  IREF  VSS   VSS  sg13_lv_nmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ unit of the OTA sinks
XR1    IREF  VBN   VSS        rppd w=2u l=10u b=0                                                    $ 1.3 kohm, isolates VBN so power-down does not short IREF
XC1    VBN   VSS              cap_cmim w=36u l=36u                                                   $ 2 pF, holds the sinks against the P2 kick

* PMOS mirror reference
* The NMOS mirrors that feed rails held at VDD in power-down sit on a series
* switch, because the stack leaks far less than one long NMOS with VDD across.
XMB1   VBP   VBN   NS1   VSS  sg13_lv_nmos w=4u   l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 10 uA
XMS5   NS1   EN    VSS   VSS  sg13_lv_nmos w=16u  l=0.13u ng=2 as=5.44p  ad=5.44p  ps=33.36u pd=33.36u  $ under 1 mV drop, so the mirror holds its ratio
XMB2   VBP   VBP   VDD   VDD  sg13_lv_pmos w=9.5u l=1u    ng=2 as=3.23p  ad=3.23p  ps=20.36u pd=20.36u  $ 5 % under the 10 um unit of the OTA tails and sources, so the sinks balance near CMC = VBN at 85 C

* NMOS cascode gate
* VBNC rises only 15 mV from -40 C to 85 C, so the folding nodes follow the
* sink saturation voltage and the NMOS cascodes keep their headroom when hot.
XMB3   VBNC  VBP   VDD   VDD  sg13_lv_pmos w=38u  l=1u    ng=8 as=12.92p ad=12.92p ps=81.44u pd=81.44u  $ 40 uA, low impedance against the folding-node kick
XR3    VBNC  NC1   VSS        rppd w=2u l=8u b=0                                                     $ 1 kohm, about 40 mV above the diode
XMB4   NC1   NC1   VSS   VSS  sg13_lv_nmos w=3u   l=1u    ng=1 as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u   $ L of the cascodes, so VBNC tracks their threshold

* PMOS cascode gate
XMB5   VBPC  VBN   NS2   VSS  sg13_lv_nmos w=16u  l=1u    ng=4 as=5.44p  ad=5.44p  ps=34.72u pd=34.72u  $ 40 uA
XMS6   NS2   EN    VSS   VSS  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ series switch, VBPC is not ratio-critical
XMB6   VBPC  VBPC  VDD   VDD  sg13_lv_pmos w=6u   l=1.2u  ng=1 as=2.04p  ad=2.04p  ps=12.68u pd=12.68u  $ weak diode, sources 0.2 V at slow and 0.28 V at fast, for headroom on the PMOS cascodes

* input common mode
XMB7   VCMI  VBP   VDD   VDD  sg13_lv_pmos w=38u  l=1u    ng=8 as=12.92p ad=12.92p ps=81.44u pd=81.44u  $ 40 uA
XR2    VCMI  VSS   VSS        rppd w=2u l=32u b=0                                                    $ 4.8 kohm, 0.2 V
XC2    VCMI  VSS              cap_cmim w=26u l=26u                                                   $ 1 pF, holds VCMI against sampling kicks

* power-down
XI1    ENB   EN    VDD   VSS  sg13g2_inv_1
XMS1   VBP   EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ pull-up, minimum length
XMS2   VBPC  EN    VDD   VDD  sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ pull-up, minimum length
XMS3   VBN   ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ pull-down, minimum length
XMS4   VBNC  ENB   VSS   VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u   $ pull-down, minimum length

.ends kos_bias
