* ---------------------------------------------------------------------------
* logic_drive.spice    conversion control driving the sensor in benches
* ---------------------------------------------------------------------------

* The control runs under d_cosim. Its analog controls leave through bridges
* and a source resistance, and the comparator output returns through a kit
* 1.2 V buffer, its real logic load. The duty words are summed into one node each
* (a fraction of one volt) for the measurement only.

.subckt tayra_logic_drive VDDL VSS CLOCK RESET_N ENABLE CMP
+ EN S1 S2 ST2 ST1 ST0 KA MUX CHOP SEL8 SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0
+ VALID WORD VALID_DEM WORD_DEM FAULT

* comparator load and inputs; CLOCK is a digital node
XBCMP    CMP_BUF CMP VDDL VSS sg13g2_buf_1
AIN      [CMP_BUF ENABLE RESET_N] [DCMP DEN DRESET] input_bridge
.model input_bridge adc_bridge(in_low=0.35 in_high=0.7)

* control: one output list holds both vectors, each most significant bit
* first (a second list would be taken as inout ports). O0 to O20 are the
* controls and strobes, O21 to O36 the pair word, O37 to O52 the DEM word.
ACTRL    [DCMP DEN DRESET CLOCK]
+        [O20 O19 O18 O17 O16 O15 O14 O13 O12 O11 O10 O9 O8 O7 O6 O5 O4 O3 O2 O1 O0
+        O52 O51 O50 O49 O48 O47 O46 O45 O44 O43 O42 O41 O40 O39 O38 O37 O36 O35 O34 O33 O32 O31 O30 O29 O28 O27 O26 O25 O24 O23 O22 O21]
+        tayra_ctrl
.model tayra_ctrl d_cosim simulation="$ROOT/build/ctrl/tayra_ctrl_cosim.so"

* analog controls, each through 2 kohm with 5 ns edges
AOUT     [O0 O1 O2 O3 O4 O5 O6 O7 O8 O9 O10 O11 O12 O13 O14 O15 O16 O17]
+        [REN RS1 RS2 RST0 RST1 RST2 RKA RMUX RCHOP RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8]
+        output_bridge
.model output_bridge dac_bridge(out_low=0 out_high={vddl} t_rise=5n t_fall=5n)

* The source resistance stands in for the logic's output cells. Eighteen kit
* buffers cost a fifth of the sensor's time per solver point and made every
* control edge stiffer.
RDEN     REN      EN       2k
RDS1     RS1      S1       2k
RDS2     RS2      S2       2k
RDST0    RST0     ST0      2k
RDST1    RST1     ST1      2k
RDST2    RST2     ST2      2k
RDKA     RKA      KA       2k
RDMUX    RMUX     MUX      2k
RDCHOP   RCHOP    CHOP     2k
RDSEL0   RSEL0    SEL0     2k
RDSEL1   RSEL1    SEL1     2k
RDSEL2   RSEL2    SEL2     2k
RDSEL3   RSEL3    SEL3     2k
RDSEL4   RSEL4    SEL4     2k
RDSEL5   RSEL5    SEL5     2k
RDSEL6   RSEL6    SEL6     2k
RDSEL7   RSEL7    SEL7     2k
RDSEL8   RSEL8    SEL8     2k

* strobes and words for the measurement
AWORD    [O19 O20 O18 O21 O22 O23 O24 O25 O26 O27 O28 O29 O30 O31 O32 O33 O34 O35 O36]
+        [VALID VALID_DEM FAULT W0 W1 W2 W3 W4 W5 W6 W7 W8 W9 W10 W11 W12 W13 W14 W15]
+        unit_bridge
ADEM     [O37 O38 O39 O40 O41 O42 O43 O44 O45 O46 O47 O48 O49 O50 O51 O52]
+        [D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15]
+        unit_bridge
.model unit_bridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)

BWORD    WORD     VSS V = 1.525878906e-05*V(W0) + 3.051757812e-05*V(W1) + 6.103515625e-05*V(W2) + 0.0001220703125*V(W3)
+          + 0.000244140625*V(W4) + 0.00048828125*V(W5) + 0.0009765625*V(W6) + 0.001953125*V(W7)
+          + 0.00390625*V(W8) + 0.0078125*V(W9) + 0.015625*V(W10) + 0.03125*V(W11)
+          + 0.0625*V(W12) + 0.125*V(W13) + 0.25*V(W14) + 0.5*V(W15)
BDEM     WORD_DEM VSS V = 1.525878906e-05*V(D0) + 3.051757812e-05*V(D1) + 6.103515625e-05*V(D2) + 0.0001220703125*V(D3)
+          + 0.000244140625*V(D4) + 0.00048828125*V(D5) + 0.0009765625*V(D6) + 0.001953125*V(D7)
+          + 0.00390625*V(D8) + 0.0078125*V(D9) + 0.015625*V(D10) + 0.03125*V(D11)
+          + 0.0625*V(D12) + 0.125*V(D13) + 0.25*V(D14) + 0.5*V(D15)

.ends tayra_logic_drive
