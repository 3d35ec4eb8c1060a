* bias: reference mirrors, VCM = VDDA/2 and power-down of IMPROX.
*
* IBIAS: 5 uA flows into the pin (bench PMOS mirror). It enters, through the power-down
* series switch MSW, a self-biased cascode diode (MD0 under MDC0, both gates on NB);
* three equal cascoded outputs sink 5 uA each from IB1 (csa1_core), IB2 (csa2) and
* IB3 (dda), where each block has its own PMOS diode.
* Self-biased cascode: the mirror devices (W/L = 4/8) and the cascodes (W/L = 24/1)
* share the gate NB. The cascode is six times stronger per square and of lower
* threshold, so it sits ~0.2 V above the mirror device's drain: the mirror devices keep
* ~0.2 V (saturated, weak to moderate inversion) and the input and output drains match,
* with no extra bias branch. An output sinks within -1.2 % / +2.3 % of IBIAS with its pin
* anywhere from 0.3 V to VDDA at tt, ss_cold and ff_hot; a single L = 8 um device moved
* +17 % over that range.
* VCM: two matched rhigh of 400 kohm (w 1 um, 281 squares each) with 10 pF cap_cmim:
* tau = 200 kohm x 10 pF = 2.0 us at tt; at ss_cold (rhigh wcs and cold: 555 kohm each,
* MIM +10 %) 3.1 us, 3.2 us with the 0.5 pF of gates on VCM. Start-up from a discharged
* VCM leaves 570 mV x exp(-30 us / tau) at 30 us after release, at most 0.25 mV: tau at most
* 3.9 us with the load. 2 x 470 kohm (3.8 us without the load) left 0.30 mV at ss_cold,
* so 400 kohm (0.05 mV).
* VCM is a 200 kohm source: it may feed gates and switched capacitors, no DC load.
* Power-down (PDA = 1, PDAB = 0): MSW opens the diode, MPU pulls IBIAS to VDDA (the bench
* mirror then has no voltage to drive a current), MNB pulls the gate bus NB to VSS (every
* sink and cascode off), MVT and MVB cut the divider at both ends (VCM floats on its
* 10 pF and starts from its last value). Switches are minimum length (high threshold,
* low leakage).
* Active current from VDDA: 1.5 uA divider (+ 5 uA IBIAS from the bench mirror; the
* three 5 uA sinks flow through the blocks' diodes).

.subckt bias VDDA VSS IBIAS VCM IB1 IB2 IB3 PDA PDAB

* --- power-down of the reference input
XMPU IBIAS PDAB VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1  ; IBIAS to VDDA in PD; min L for leakage
XMSW IBIAS PDAB NB VSS sg13_lv_nmos w=4u l=0.13u ng=1       ; opens the diode in PD; 4 um: 10 mV drop at 5 uA, ss_cold
XMNB NB PDA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1        ; gate bus to VSS in PD; min L, off leakage only when active

* --- self-biased cascode diode (input)
XMDC0 NB NB ND0 VSS sg13_lv_nmos w=24u l=1u ng=4            ; cascode: 6x the mirror's W/L, lower Vth, sets ND0 ~0.2 V
XMD0 ND0 NB VSS VSS sg13_lv_nmos w=4u l=8u ng=1             ; mirror device: long L (low 1/f, ro), 32 um2 for matching

* --- outputs: 5 uA sinks, each a copy of the input pair
XMC1 IB1 NB ND1 VSS sg13_lv_nmos w=24u l=1u ng=4            ; cascode of IB1, as XMDC0
XM1 ND1 NB VSS VSS sg13_lv_nmos w=4u l=8u ng=1              ; sink of IB1 (csa1_core), as XMD0
XMC2 IB2 NB ND2 VSS sg13_lv_nmos w=24u l=1u ng=4            ; cascode of IB2
XM2 ND2 NB VSS VSS sg13_lv_nmos w=4u l=8u ng=1              ; sink of IB2 (csa2)
XMC3 IB3 NB ND3 VSS sg13_lv_nmos w=24u l=1u ng=4            ; cascode of IB3
XM3 ND3 NB VSS VSS sg13_lv_nmos w=4u l=8u ng=1              ; sink of IB3 (dda)

* --- VCM divider, cut at both ends in power-down
XMVT VT PDA VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1        ; top cut; ~1 kohm on, 0.25 % of the leg
XRT VT VCM VSS rhigh w=1u l=270u                            ; 399 kohm at tt with 0.6 V across (model; 1360 ohm/sq x 270/0.96 = 383 kohm of body); tau, see top
XRB VCM VB VSS rhigh w=1u l=270u                            ; matched to XRT (same size, same orientation)
XMVB VB PDAB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1         ; bottom cut; ~1 kohm on, matches XMVT
XCV1 VCM VSS cap_cmim w=40.825u l=81.65u                    ; 10 pF as two 5 pF plates (the kit's MIM is at most 5625 um2 a device)
XCV2 VCM VSS cap_cmim w=40.825u l=81.65u                    ; top plates on VCM, bottom plates on VSS

.ends bias
