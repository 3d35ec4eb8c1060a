* dda: output differential difference amplifier of IMPROX, with its sample-and-hold
*
* C_SP21 and C_SP22 (1 pF each, bottom plates on VSS) sample OUT2 through the
* transmission gates S21 (amplified level) and S22 (reset level). Two matched NMOS pairs
* feed one PMOS mirror load; a PMOS common-source stage drives VOUT. With VOUT joined to
* FB in the top cell the loop sets VOUT - VCM = V(SP21) - V(SP22).
*   pair 1: XM1A (SP22) and XM1B (SP21);  pair 2: XM2A (FB) and XM2B (VCM)
*   drains of XM1A, XM2A on the mirror diode (NA); XM1B, XM2B on the output node NB1.
* Degeneration: each pair has RS between its sources and one rhigh RT from each source
* to a common foot (a minimum-length switch to VSS). The tail current is then the pair's
* source voltage across RT, I0 = Vs/RT with Vs = VCM - VGS, and at a fixed common mode a
* pair stops steering at Vd = Vs/(RT/RS + 1/2) = Vs for RS = 2 RT: the range follows VDDA
* (through VCM) and the resistor corner cancels in RS/RT, so no amplifier is needed to
* force VCM across a reference resistor. Vs is lowest at ss_cold (~0.30 V) and highest at
* ff_hot (~0.44 V), where the signal is largest. The inputs only rise above VCM, so the
* common mode (VCM + Vd/2) and I0 grow with the signal: at Vd = 0.4 V and ff_hot the
* weaker device of a pair still carries ~69 % of its zero-signal current.
* Both pairs sit at the same common mode and see the same difference, so their
* curvature cancels in the loop. Offset: every current error e at the load is referred
* to the input as e*RS/2, so the load mirror (2 I0 each) is the largest term and gets the
* largest area; the tail resistors come next (rhigh, 5 %/sqrt(area um^2) per device).
* The six rhigh are bent into 8 stripes (b = 7) to fit one row under the pairs; l is the
* PCell's stripe length, chosen so that the model's length (b+1)*l + b*(2*(w-0.04u)/1.85 + 0.18u)
* is the straight one's (RS 226 um, RT 230 um): the same resistance and ratio RS/RT.
* Bias: a PMOS diode at IB3 (5 uA from the bias block) sets the second-stage sink.
* Currents at tt: IB3 diode 5, NMOS bias diode 1.25, pairs 4 x ~2.3, second stage ~6 uA:
* about 17-21 uA from VDDA (the pair currents follow Vs/RT: ~14 uA at ss_cold, ~27 uA at ff_hot).
.subckt dda VDDA VSS OUT2 VOUT FB VCM IB3 PDA PDAB S21 S21B S22 S22B

* --- sample-and-hold
XS21N OUT2 S21  SP21 VSS  sg13_lv_nmos w=0.5u l=0.5u       ; S21 NMOS; L=0.5u: lower Vth, conducts at VCM at ss_cold; w=0.5u: ~20 kOhm, small injection
XS21P OUT2 S21B SP21 VDDA sg13_lv_pmos w=0.5u l=0.5u       ; S21 PMOS; carries the upper part of the range
XS22N OUT2 S22  SP22 VSS  sg13_lv_nmos w=0.5u l=0.5u       ; S22 equal to S21 so that their injections match
XS22P OUT2 S22B SP22 VDDA sg13_lv_pmos w=0.5u l=0.5u
XC21  SP21 VSS cap_cmim w=25.8u l=25.8u                    ; C_SP21 1 pF, bottom plate on VSS
XC22  SP22 VSS cap_cmim w=25.8u l=25.8u                    ; C_SP22 1 pF, matched to C_SP21

* --- pair 1 (SP22 on the diode side, SP21 on the output side)
XM1A  NA  SP22 S1A VSS sg13_lv_nmos w=20u l=1u ng=4        ; L=1u: weak inversion, small Cgs; at 20/2 um its gate carried 0.16-0.26 % of S1A's move into the floating C_SP22 while S21 wrote C_SP21, at 20/1 um 0.02-0.05 %; 20 um^2: sigma Vth ~0.85 mV
XM1B  NB1 SP21 S1B VSS sg13_lv_nmos w=20u l=1u ng=4        ; matched to XM1A
XRS1  S1A S1B VSS rhigh w=1u l=27.185u b=7                 ; RS = 2 RT ~ 320 kOhm: degeneration, range ~Vs; 8 stripes of l (the PCell's l), model length 226 um
XRT1A S1A FT  VSS rhigh w=2u l=26.74u b=7                  ; RT ~ 160 kOhm: tail from the source voltage; 460 um^2 for matching; 8 stripes, model length 230 um
XRT1B S1B FT  VSS rhigh w=2u l=26.74u b=7

* --- pair 2 (FB on the diode side, VCM on the output side)
XM2A  NA  FB  S2A VSS sg13_lv_nmos w=20u l=1u ng=4         ; matched to pair 1 (their curvatures cancel in the loop)
XM2B  NB1 VCM S2B VSS sg13_lv_nmos w=20u l=1u ng=4
XRS2  S2A S2B VSS rhigh w=1u l=27.185u b=7
XRT2A S2A FT  VSS rhigh w=2u l=26.74u b=7
XRT2B S2B FT  VSS rhigh w=2u l=26.74u b=7
XMFT  FT  PDAB VSS VSS sg13_lv_nmos w=4u l=0.13u           ; common foot switch: ~0.3 kOhm shared by all four tails; opens in PD

* --- mirror load
XM3   NA  NA  VDDA VDDA sg13_lv_pmos w=80u l=4u ng=8       ; load diode, 2 x I0 ~ 4 uA; its mismatch counts x I0*RS: 320 um^2, W/L=20 keeps VSG low
XM4   NB1 NA  VDDA VDDA sg13_lv_pmos w=80u l=4u ng=8       ; load output, matched to XM3; 10 um fingers, drains ABBAABBA with XM3 in one 70 um row

* --- second stage
XMP0  IB3 IB3 VDDA VDDA sg13_lv_pmos w=4u l=2u ng=2        ; reference diode, 5 uA from the bias block
XMPB  NBN IB3 VDDA VDDA sg13_lv_pmos w=0.9u l=2u           ; ~1.25 uA into the NMOS diode
XMNB  NBN NBN VSS  VSS  sg13_lv_nmos w=4u l=2u             ; NMOS reference diode
XM6   VOUT NB1 VDDA VDDA sg13_lv_pmos w=55u l=2u ng=5      ; ~6 uA; W set so that V(NB1) = V(NA) at tt (systematic offset ~0.1 mV at tt); 11 um fingers fit beside the load
XMN7  VOUT NBN VSS VSS sg13_lv_nmos w=14.5u l=2u ng=4      ; ~6 uA sink (width set by simulation: DIBL at VDS 0.6 V); holds 1 MOhm at up to 0.9 V
XCC   NB1 NZ  cap_cmim w=32.6u l=32.6u                     ; Miller capacitor 1.6 pF: unity gain 0.61 / 0.88 / 1.24 MHz at ss_cold / tt / ff_hot, so VOUT has settled at tick 63 at ss_cold (2.2 pF: 0.45 MHz there, 0.22 % of the step still to go)
XRZ   NZ  VOUT VSS rhigh w=0.5u l=18u                      ; nulling resistor ~49 kOhm: LHP zero near gm6/C_L; with 1.6 pF, 38 kOhm left 62 deg at ff_hot and 60 kOhm a slow doublet at ss_cold

* --- power-down (minimum length)
XMPD0 IB3 PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u       ; PD: PMOS bias gate to VDDA
XMND0 NBN PDA  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u       ; PD: NMOS bias gate to VSS
XMPD1 NB1 PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u       ; PD: output-stage gate to VDDA

.ends dda
