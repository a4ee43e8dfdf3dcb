*------------------------------------------------------------------------------
* kos_bootswitch.spice   bootstrapped NMOS sampling switch
*------------------------------------------------------------------------------
* While CK is high, XMF's gate follows the bottom plate instead of the
* clock rail, so its oxide no longer carries VDD + IN. XMD sits in an
* isolated p-well (nBuLay under an NWell ring on VDD) tied to its source
* GOFF, so its drain junction carries GATE - GOFF rather than VDD + IN.
.subckt kos_bootswitch VDD VSS IN OUT CK CKB

* boost capacitor
XCB    BT    BB    cap_cmim w=8u l=8u                                                               $ 100 fF, about 8x the gate load

* precharge while CK is low
XMA    BB    CKB   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB    BT    GATE  VDD   BT    sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ well on BT, which rises above VDD
XMC    GOFF  CKB   VSS   VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD    GATE  VDD   GOFF  GOFF  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ keeps the boosted gate off XMC; p-well on GOFF, so its drain junction takes GATE - GOFF

* gate of XMF: VDD while CK is low, the bottom plate while CK is high
XMG    FG    CK    BB    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1 um as XMA, FG holds only XMF's gate and two drains, a few fF
XMH    FG    CK    VDD   VDD   sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 1 um as XMG

* boost while CK is high
XME    BB    GATE  IN    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMF    GATE  FG    BT    BT    sg13_lv_pmos w=1u l=0.3u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ well on BT, L = 0.3 um leaks 8x less with VDD across in power-down

* main switch
XMS    OUT   GATE  IN    VSS   sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ under 1 kohm on, 200 fF settles in 2 ns

.ends kos_bootswitch
