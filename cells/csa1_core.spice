* csa1_core: H-bridge, OTA1 (folded cascode, NMOS pair), RST1, C_AMP1, CDS sample caps
*
* SENSE  electrode (C_X, grounded plate outside)      BAL   balancing bank (balbank)
* SUM1   summing node: bridge, C_AMP1, RST1           INN1  OTA1 inverting gate (SUM1 = INN1 in the top cell)
* OUT1   OTA1 output                                  X     CSA2 summing node (C_SP11 bottom plate)
* VCM    VDDA/2 from bias, OTA1 + input               IB1   5 uA sunk by bias: this block's PMOS diode
* P1/P3  rails (Ph1, Ph3)   P24 bridge to SUM1 (Ph2, Ph4)   R1 RST1   S2 OUT1->A2   S4 OUT1->A1   AMP A1-A2
* PDA=1  power-down: bias gates pulled to their off rails by minimum-length switches
*
* Currents at tt (VDDA): IB1 diode 5 uA, bias branches 3 x ~2.7 uA, OTA1 2 x 17.5 uA -> 47.4 uA (57 uW).
* Operating points and margins: benches/ota1_op.sp; loop stability: benches/stab_csa1.sp.
*
.subckt csa1_core VDDA VSS SENSE BAL VCM SUM1 INN1 OUT1 X IB1 PDA PDAB P1 P1B P3 P3B P24 P24B R1 R1B S2 S2B S4 S4B AMP AMPB

*** bias: PMOS diode at IB1 (VBP = IB1), everything else mirrored from it
* PMOS mirrors: 5 um x 1 um fingers at 1.25 uA (weak-moderate inversion, VDSAT ~0.11 V at ss_cold),
* so the OTA1 stacks leave OUT1 = VCM +- 0.25 V at 1.14 V. NMOS mirrors: 8 um x 2 um fingers at 2.8 uA.
XMB0  IB1  IB1  VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4   ; diode for the 5 uA from bias; reference of M3/M4 (x3.5)
XMB1  VBN  IB1  VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2   ; 2.5 uA into the NMOS diode (~2.8 uA: VSD 0.9 V against the diode's 0.45 V)
XMB2  VBN  VBN  VSS  VSS  sg13_lv_nmos w=8u  l=2u        ; NMOS diode 2.5 uA, 0.6 uA/(W/L): weak-moderate; L = 2 um: tail ratio holds with VDS
XMB3  VCN  IB1  VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2   ; 2.5 uA into the VCN self-cascode
XMB4  VCN  VCN  NCB  VSS  sg13_lv_nmos w=8u  l=2u        ; replica of M8 at its density (2.5 of 5 uA)
XMB5  NCB  VCN  VSS  VSS  sg13_lv_nmos w=1.2u l=4u        ; self-cascode bottom, in triode: V(NCB) 0.17-0.22 V = VDS of M10;
*                                                         ; 1.2 um, not 0.7: hot at 1.14 V, 0.27-0.30 V left M8 52 mV (crossings)
XMB6  VCP  VBN  VSS  VSS  sg13_lv_nmos w=8u  l=2u        ; 2.5 uA out of the VCP self-cascode
XMB7  VCP  VCP  PCB  VDDA sg13_lv_pmos w=10u l=1u ng=2   ; replica of M5/M6 at their density (2.5 of 5 uA)
XMB8  PCB  VCP  VDDA VDDA sg13_lv_pmos w=3u l=2u         ; self-cascode top, in triode: VSD of M3/M4 ~0.17 V at ss_cold;
*                                                         ; 3 um, not 1.8: keeps M6 out of triode at OUT1 = VCM + 0.25 V, ff, 1.14 V, 70 C

*** OTA1: folded cascode, NMOS input pair, single-ended output at OUT1 (INN1 side)
XM0   TAIL VBN  VSS  VSS  sg13_lv_nmos w=72u l=2u ng=9   ; tail 25 uA (9 fingers of MB2, which gets ~2.8 uA): VDSAT ~0.1 V at ss_cold
XM1   FL   VCM  TAIL VSS  sg13_lv_nmos w=40u l=1u ng=4   ; + input; L >= 1 um: Vth ~0.3 V; 0.31 uA/(W/L): gm/Id ~24, gm ~300 uS
XM2   FR   INN1 TAIL VSS  sg13_lv_nmos w=40u l=1u ng=4   ; - input, matched to M1 (common centroid when drawn)
XM3   FL   IB1  VDDA VDDA sg13_lv_pmos w=70u l=1u ng=14  ; 17.5 uA = 12.5 pair + 5 cascode branch (3.5 x MB0); weak-moderate: VDSAT ~0.11 V
XM4   FR   IB1  VDDA VDDA sg13_lv_pmos w=70u l=1u ng=14  ; as M3
XM5   MIR  VCP  FL   VDDA sg13_lv_pmos w=20u l=1u ng=4  ; PMOS cascode 5 uA, weak inversion: VDSAT ~0.11 V for the OUT1 high swing
XM6   OUT1 VCP  FR   VDDA sg13_lv_pmos w=20u l=1u ng=4  ; as M5, output side
XM8   OUT1 VCN  NR   VSS  sg13_lv_nmos w=16u l=2u  ng=2  ; NMOS cascode of the output side, 5 uA; L = 2 um: NMOS gm/gds is only ~30
XM9   MIR  MIR  VSS  VSS  sg13_lv_nmos w=16u l=2u  ng=2  ; mirror diode 5 uA; no cascode on this side: VGS of a long device
*                                                          ; (~0.2-0.3 V) leaves no VDS for one; only a ~1 mV offset, which CDS removes
XM10  NR   MIR  VSS  VSS  sg13_lv_nmos w=16u l=2u  ng=2  ; output sink, 0.6 uA/(W/L): low VDSAT, long for ro and noise

*** power-down: bias gates to their off rails (minimum length: high Vth, low leakage)
XMD0  IB1  PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u    ; VBP -> VDDA: M3, M4, MB0, MB1, MB3 off
XMD1  VCP  PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u    ; VCP -> VDDA: M5, M6, MB7, MB8 off
XMD2  VBN  PDA  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u    ; VBN -> VSS: tail and MB6 off
XMD3  VCN  PDA  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u    ; VCN -> VSS: M8 off
XMD4  MIR  PDA  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u    ; mirror gate defined low, M9, M10 off

*** H-bridge: six transmission gates; SENSE and BAL sides are the same devices on swapped phases
* (PMOS at Ph1/SENSE pairs with PMOS at Ph3/BAL, NMOS likewise), so their injections cancel.
* Rail gates (Ph1, Ph3): minimum length, 1u/1u: they are the leakage paths out of SENSE and BAL while
*   Ph2/Ph4 hold those at VCM (VGS = 0); fully on they pass a rail at ~2 kohm (29.5 pF: tau ~0.1 us).
* SUM1 gates (Ph2, Ph4): L = 0.3 um, n 4u, p 8u: at ss_cold the NMOS keeps VGS - Vth >= 0.1 V at VCM,
*   R_on <= 4.5 kohm over OUT1's range; off, they sit in reset, so their leakage goes nowhere.
XSA1N SENSE P1   VDDA VSS  sg13_lv_nmos w=1u l=0.13u      ; Ph1: SENSE -> VDDA
XSA1P SENSE P1B  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XSA3N SENSE P3   VSS  VSS  sg13_lv_nmos w=1u l=0.13u      ; Ph3: SENSE -> VSS
XSA3P SENSE P3B  VSS  VDDA sg13_lv_pmos w=1u l=0.13u
XSA2N SENSE P24  SUM1 VSS  sg13_lv_nmos w=4u l=0.3u      ; Ph2, Ph4: SENSE -> SUM1
XSA2P SENSE P24B SUM1 VDDA sg13_lv_pmos w=8u l=0.3u
XBA1N BAL   P1   VSS  VSS  sg13_lv_nmos w=1u l=0.13u      ; Ph1: BAL -> VSS
XBA1P BAL   P1B  VSS  VDDA sg13_lv_pmos w=1u l=0.13u
XBA3N BAL   P3   VDDA VSS  sg13_lv_nmos w=1u l=0.13u      ; Ph3: BAL -> VDDA
XBA3P BAL   P3B  VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XBA2N BAL   P24  SUM1 VSS  sg13_lv_nmos w=4u l=0.3u      ; Ph2, Ph4: BAL -> SUM1
XBA2P BAL   P24B SUM1 VDDA sg13_lv_pmos w=8u l=0.3u

*** RST1 across C_AMP1: low R_on keeps its pole with ~43 pF on SUM1 clear of the reset loop's crossover
XRSN  SUM1  R1   OUT1 VSS  sg13_lv_nmos w=4u l=0.3u
XRSP  SUM1  R1B  OUT1 VDDA sg13_lv_pmos w=8u l=0.3u

*** CDS sampling switches: 2 pF behind <= 18 kohm settles in ~40 ns; small, for little injection
XS2N  OUT1  S2   A2   VSS  sg13_lv_nmos w=1u l=0.3u      ; S2: Ph2 sample onto C_SP12
XS2P  OUT1  S2B  A2   VDDA sg13_lv_pmos w=2u l=0.3u
XS4N  OUT1  S4   A1   VSS  sg13_lv_nmos w=1u l=0.3u      ; S4: Ph4 sample onto C_SP11
XS4P  OUT1  S4B  A1   VDDA sg13_lv_pmos w=2u l=0.3u
XAMN  A1    AMP  A2   VSS  sg13_lv_nmos w=1u l=0.3u      ; AMP: A1 joins A2
XAMP  A1    AMPB A2   VDDA sg13_lv_pmos w=2u l=0.3u

*** antenna protection: one gated-off NMOS per control line, its drain the n+/p-substrate junction
* that the kit's antenna deck needs on each line (the lines rise 60-70 um on Metal3 to 0.065-0.3 um^2
* gates). Not the kit's dantenna: its model stalls the whole circuit's transient on a switching line
* (design notes, "csa1_core layout", item 7). Off (G = S = B = VSS), but at minimum length: a line held
* high drives subthreshold current through it to VSS, drawn from VDDD by the line's driver (2.1 nA at
* ff_hot, 53 pA at tt, nearly all through the channel; one line of each of the 8 pairs is high at any
* time, power-down included: ~17 nA of VDDD at ff_hot); its ~1 fF of junction loads the driver. The
* drawn row sits in a ptap ring (the VSS rail its top side) 5.5 um under OTA1's bias diodes: the ring
* takes up what a line's edge injects into the substrate there.
* 2 x 1 um fingers: each drain strip over 0.16 um^2.
XADPDA   PDA   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADPDAB  PDAB  VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADR1    R1    VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADR1B   R1B   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADS2    S2    VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADS2B   S2B   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADS4    S4    VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADS4B   S4B   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADAMP   AMP   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADAMPB  AMPB  VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP1    P1    VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP1B   P1B   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP3    P3    VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP3B   P3B   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP24   P24   VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XADP24B  P24B  VSS VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2

*** capacitors (cap_cmim, 1.5 fF/um^2 + 0.08 fF/um of edge; squares sized to the value)
XCAMP SUM1 OUT1 cap_cmim w=44.67u l=44.67u               ; C_AMP1 3 pF: gain VDDA/(2 C_AMP1); bottom plate on driven OUT1
XCS11 A1   X    cap_cmim w=36.46u l=36.46u               ; C_SP11 2 pF, Ph4 sample, bottom plate on X
XCS12 A2   VSS  cap_cmim w=36.46u l=36.46u               ; C_SP12 2 pF, Ph2 sample, matched to C_SP11
XCC   OUT1 VSS  cap_cmim w=36.46u l=36.46u               ; C_C 2 pF: the reset loop with a bare SUM1 (Ph1, Ph3) crosses ~20 MHz,
*                                                         ; below the mirror and folding poles (PM >= 60 deg); Ph2 tau stays ~0.4 us

.ends csa1_core
