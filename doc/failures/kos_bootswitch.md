# kos_bootswitch: failures met

## 1. Oxide and junction beyond the kit's 1.6 V

The kit's sg13_lv model cards rate every pair of MOS terminals at 1.6 V. The first design drove the gate of the boost PMOS XMF from CKB, which sits at 0 V while the switch is on, with XMF's source and well on the boosted node BT = VDD + IN. The drain of XMD, an n+ junction to the substrate, sits on the boosted gate and reaches VDD + IN as well. No bench looked at terminal voltages, the kit's own SOA report is off by default, and every row judged sampled values, which a stressed switch still gives correctly.

The stress bench (`python3 -m kosmash.stress`, row `bootswitch_stress`) takes the largest voltage across any two terminals of every kos_bootswitch device while the modulator converts a 0 dBFS tone at 2.2 MHz, with kos_int1 extracted. An NMOS's gate-to-bulk voltage is left out while its gate is at least 0.6 V above its source or drain, because a conducting channel shields the gate from the bulk. The following table gives its runs on the first design (`signoff sim signoff/kosmash.toml stress`, 2026-12-22, on commit a67a720 with the bench added).

| Corner | device_v | Devices over 1.6 V, of 119 | XMF gate to source | XMD drain junction |
|---|---|---|---|---|
| typical | 2.019 V | 34 | 1.99 V (kos_int2 XBCP2) | 2.02 V (kos_int2 XBCN1) |
| slow | 1.862 V | 26 | 1.78 V (kos_int2 XBCP2) | 1.86 V (kos_int2 XBCP2) |
| fast | 2.199 V | 34 | 2.19 V (kos_int2 XBCN2) | 2.20 V (kos_int2 XBCN2) |

XMF's gate now comes from FG, an inverter of CK (XMH to VDD, XMG to the bottom plate BB), so it sits at VDD while CK is low and follows the bottom plate while CK is high. XMD now sits in an isolated p-well, nBuLay under an NWell ring on VDD, tied to its source GOFF, so its drain junction carries GATE - GOFF. In the drawn kos_int1 the isolated well follows the kit's nmosi and NBL rules. The boost capacitors moved out to x = 31 um, and the input band grew by three tracks (2.1 um), which took the cell from 23,541 to 23,805 um2.

The following table gives the same bench on the mended switch, from `signoff sim` runs of 2026-12-22 before the commit, with kos_int1 extracted. The CI runs of commits d756710 and 8bb0c41 gave the same figures.

| Corner | device_v | Worst device |
|---|---|---|
| typical | 1.474 V | kos_int1 XBSN main switch, gate to bulk during a CK edge |
| slow | 1.381 V | kos_int1 XBSP main switch, gate to bulk during a CK edge |
| fast | 1.551 V | kos_int1 XBSN main switch, gate to bulk during a CK edge |

At the falling CK edge XMD pulls the gate down before XMB returns BT to VDD, which puts 1.52 V across XMB's gate and drain and XMF's drain and source at fast (kos_int2 XBCP2).

The isolated well's own junctions (p-well to nBuLay, nBuLay to substrate) are no MOS terminals and have no device in the netlists, so the bench does not see them. They carry VDD - GOFF and VDD. The bench covers conversion only. Power-down, in which P1 stays high and the P1 switches stay boosted, was not simulated for stress.

## 2. Boost lost to the new gate driver

In a standalone ngspice run of the schematic cell at typical (2026-12-22, 100 fF boost capacitor, 200 fF load, 2.2 MHz sine through 100 ohm), the gate overdrive of the main switch in the middle of the on phase fell from 1.09 V to 1.05 V. When CK rises, XMG empties FG into the bottom plate while XMB still holds BT at VDD, so the boost capacitor starts its boost at 1.14 V instead of 1.20 V. The following table sets the rows that depend on the sampling switches beside those of the CI run of commit 0536680, before the mend (transistors, kos_int1 extracted). Every row stays within its limit, and only the cancellation error grew, by 0.007% at fast.

| Row | 0536680, typical / slow / fast | 8bb0c41, typical / slow / fast |
|---|---|---|
| top.track_err_pct (2% FS) | 0.133 / 0.188 / 0.159 | 0.106 / 0.115 / 0.115 |
| top.early_err_pct (2% FS) | 0.357 / 0.676 / 0.210 | 0.228 / 0.106 / 0.273 |
| transfer.cancel_err_pct (0.5%) | -0.036 / -0.012 / +0.045 | -0.027 / +0.028 / +0.052 |
| settle.settle_ns at slow (12 ns) | 10.45 | 10.45 |
| powerdown.idd_ua at fast (5 uA) | 2.67 | 2.71 |
