* csa2: second charge amplifier of IMPROX (OTA2, C_AMP2, reset switch RST2)
*
* OTA2 is a two-stage Miller amplifier: NMOS input pair (+ input at VCM, - input INN2),
* PMOS mirror load, PMOS common-source second stage with an NMOS sink, Miller capacitor
* with a series nulling resistor. C_AMP2 (2 pF) sits between the summing node X and OUT2;
* RST2 is a transmission gate X-OUT2. X and INN2 are the loop-break pair, joined by a wire
* in the top cell. Bias: a PMOS diode at IB2 (5 uA sunk by the bias block) sets every
* current here. PDA = 1 pulls the PMOS bias gates to VDDA and the NMOS bias gates to VSS
* through minimum-length switches; the whole block then carries leakage only.
*
* Currents at tt (design): IB2 diode 5 uA (counted here), NMOS bias diode 1.25 uA, tail 3 uA,
* second stage 6 uA: about 15.5 uA from VDDA.
* Offset of OTA2 needs no care: X sits at the same level in reset and in AMP, so it cancels.
.subckt csa2 VDDA VSS X INN2 OUT2 VCM IB2 PDA PDAB R2 R2B

* --- bias: PMOS diode at IB2 and an NMOS diode for the tail and the sink
XMP0  IB2 IB2 VDDA VDDA sg13_lv_pmos w=4u   l=2u ng=2     ; reference diode, 5 uA from the bias block; L=2u for mirror accuracy
XMPB  NB  IB2 VDDA VDDA sg13_lv_pmos w=0.9u l=2u          ; ~1/4 of the diode: 1.25 uA into the NMOS diode (w=1u gave 1.41 uA: VDS differs)
XMNB  NB  NB  VSS  VSS  sg13_lv_nmos w=4u   l=2u          ; NMOS reference diode at 1.25 uA, same L as tail and sink

* --- first stage
XMN5  TAIL NB  VSS VSS  sg13_lv_nmos w=9u l=2u ng=2       ; tail 3 uA; wide so VDSAT < 0.1 V under the pair at ss_cold (width set by simulation: DIBL at VDS 0.3 V)
XM1   N1  VCM  TAIL VSS sg13_lv_nmos w=4u   l=1u ng=2     ; + input at VCM; L=1u for low Vth (headroom at 1.14 V), gm ~ 27 uS at 1.5 uA; 2 fingers: ABBA with XM2
XM2   ND  INN2 TAIL VSS sg13_lv_nmos w=4u   l=1u ng=2     ; - input, matched to XM1
XM3   ND  ND   VDDA VDDA sg13_lv_pmos w=1.5u l=1u ng=2    ; mirror diode, 1.5 uA; 2 fingers: ABBA with XM4
XM4   N1  ND   VDDA VDDA sg13_lv_pmos w=1.5u l=1u ng=2    ; mirror output: N1 drives the second stage

* --- second stage
XM6   OUT2 N1  VDDA VDDA sg13_lv_pmos w=6u  l=1u ng=2     ; 4x XM3 at ~4x its current: same current density, little systematic offset
XMN7  OUT2 NB  VSS  VSS sg13_lv_nmos w=16u l=2u ng=4      ; 6 uA sink; gm6/C_L sets the second pole (19.2u gave 8.8 uA at VDS 0.6 V)
XCC   N1  NZ   cap_cmim w=36.5u l=36.5u                    ; Miller capacitor 2 pF: unity-gain frequency gm1/Cc ~ 2 MHz
XRZ   NZ  OUT2 VSS rhigh w=0.5u l=13u                      ; nulling resistor ~35 kOhm (~3/gm6): LHP zero near the second pole; 16 kOhm left 57 deg at ff_hot

* --- charge amplifier: C_AMP2 and reset
XCAMP X   OUT2 cap_cmim w=36.5u l=36.5u                    ; C_AMP2 2 pF; top plate on the summing node, bottom plate on the driven OUT2
XMRN  X   R2   OUT2 VSS  sg13_lv_nmos w=1u l=0.5u          ; RST2 NMOS: L=0.5u lowers Vth so it conducts at VCM at ss_cold
XMRP  X   R2B  OUT2 VDDA sg13_lv_pmos w=1u l=0.5u          ; RST2 PMOS, same size so the two injections roughly cancel

* --- power-down (minimum length: high Vth, low leakage)
XMPD0 IB2 PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u       ; PD: PMOS bias gate to VDDA
XMND0 NB  PDA  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u       ; PD: NMOS bias gate to VSS (tail and sink off)
XMPD1 N1  PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u       ; PD: second-stage gate to VDDA (XM6 off)

.ends csa2
