* ---------------------------------------------------------------------------
* tayra_analog.spice    analog core with its level shifters
* ---------------------------------------------------------------------------

* S1, S2 and ST[0] take their level shifter's OUTB, so they are active low at
* these ports: with VDDL absent every shifter sits at OUT low, which leaves
* the bias off, both capacitors shorted and S3 on V_BE2.

.subckt tayra_analog VDDA VDDL VSS EN S1 S2 ST[2] ST[1] ST[0] KA MUX CHOP
+ SEL[8] SEL[7] SEL[6] SEL[5] SEL[4] SEL[3] SEL[2] SEL[1] SEL[0] CMP

* ---------------------------------------------------------------------------
* Level shifters
* ---------------------------------------------------------------------------

XLSEN    VDDA VDDL VSS EN     EN_H      EN_HB     tayra_ls
XLSS1    VDDA VDDL VSS S1     S1_OPEN   S1_H      tayra_ls
XLSS2    VDDA VDDL VSS S2     S2_OPEN   S2_H      tayra_ls
XLSST0   VDDA VDDL VSS ST[0]  ST0_OFF   ST0_H     tayra_ls
XLSST1   VDDA VDDL VSS ST[1]  ST1_H     ST1_HB    tayra_ls
XLSST2   VDDA VDDL VSS ST[2]  ST2_H     ST2_HB    tayra_ls
XLSKA    VDDA VDDL VSS KA     KA_H      KA_HB     tayra_ls
XLSMUX   VDDA VDDL VSS MUX    MUX_H     MUX_HB    tayra_ls
XLSCHOP  VDDA VDDL VSS CHOP   CHOP_H    CHOP_HB   tayra_ls
XLSSEL0  VDDA VDDL VSS SEL[0] SEL_H[0]  SELB_H[0] tayra_ls
XLSSEL1  VDDA VDDL VSS SEL[1] SEL_H[1]  SELB_H[1] tayra_ls
XLSSEL2  VDDA VDDL VSS SEL[2] SEL_H[2]  SELB_H[2] tayra_ls
XLSSEL3  VDDA VDDL VSS SEL[3] SEL_H[3]  SELB_H[3] tayra_ls
XLSSEL4  VDDA VDDL VSS SEL[4] SEL_H[4]  SELB_H[4] tayra_ls
XLSSEL5  VDDA VDDL VSS SEL[5] SEL_H[5]  SELB_H[5] tayra_ls
XLSSEL6  VDDA VDDL VSS SEL[6] SEL_H[6]  SELB_H[6] tayra_ls
XLSSEL7  VDDA VDDL VSS SEL[7] SEL_H[7]  SELB_H[7] tayra_ls
XLSSEL8  VDDA VDDL VSS SEL[8] SEL_H[8]  SELB_H[8] tayra_ls

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

XBIAS    VDDA VSS EN_H PB PC tayra_bias

XBJT     VDDA VSS PB PC KA_H
+        SEL_H[8] SEL_H[7] SEL_H[6] SEL_H[5] SEL_H[4] SEL_H[3] SEL_H[2] SEL_H[1] SEL_H[0]
+        SELB_H[8] SELB_H[7] SELB_H[6] SELB_H[5] SELB_H[4] SELB_H[3] SELB_H[2] SELB_H[1] SELB_H[0]
+        VBE1 VBE2 IS DUMP tayra_bjt

XCAPS    VC1 VC2 VBE2 VSS tayra_capbank

XSWITCH  VDDA VSS IS VC1 VC2 VBE2 DUMP S1_H S2_H ST2_H ST1_H ST0_H MUX_H MUX_HB VIN
+        tayra_switches

XCOMP    VDDA VDDL VSS PB PC VIN VBE1 CHOP_H CHOP_HB CMP tayra_comparator

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------

* The wiring inside tayra_bjt, tayra_switches and tayra_capbank comes from
* their extraction, C2's bottom plates on V_BE2 included (about 1.2 pF,
* where 500 fF was estimated before the bank was drawn). The routes between
* blocks are not drawn yet, so every net between them keeps an estimate.
* Without the routes of IS and DUMP those two switched nodes hold only a few
* femtofarads, and the solver stopped at every step cap (design failures,
* 4.9).

* analog nets
CWPB     PB       VSS  60f
CWPC     PC       VSS  60f
CWIS     IS       VSS  15f
CWVBE1   VBE1     VSS  40f
CWVBE2   VBE2     VSS  20f
CWDUMP   DUMP     VSS  20f
CWVC1    VC1      VSS  20f
CWVC2    VC2      VSS  20f
CWVIN    VIN      VSS  15f
CWCMP    CMP      VSS  10f

* control nets
CWEN     EN_H     VSS  10f
CWS1     S1_H     VSS  10f
CWS2     S2_H     VSS  10f
CWST0    ST0_H    VSS  10f
CWST1    ST1_H    VSS  10f
CWST2    ST2_H    VSS  10f
CWKA     KA_H     VSS  10f
CWMUX    MUX_H    VSS  10f
CWMUXB   MUX_HB   VSS  10f
CWCHOP   CHOP_H   VSS  10f
CWCHOPB  CHOP_HB  VSS  10f
CWSEL0   SEL_H[0] VSS  15f
CWSEL1   SEL_H[1] VSS  15f
CWSEL2   SEL_H[2] VSS  15f
CWSEL3   SEL_H[3] VSS  15f
CWSEL4   SEL_H[4] VSS  15f
CWSEL5   SEL_H[5] VSS  15f
CWSEL6   SEL_H[6] VSS  15f
CWSEL7   SEL_H[7] VSS  15f
CWSEL8   SEL_H[8] VSS  15f
CWSELB0  SELB_H[0] VSS 15f
CWSELB1  SELB_H[1] VSS 15f
CWSELB2  SELB_H[2] VSS 15f
CWSELB3  SELB_H[3] VSS 15f
CWSELB4  SELB_H[4] VSS 15f
CWSELB5  SELB_H[5] VSS 15f
CWSELB6  SELB_H[6] VSS 15f
CWSELB7  SELB_H[7] VSS 15f
CWSELB8  SELB_H[8] VSS 15f

.ends tayra_analog
