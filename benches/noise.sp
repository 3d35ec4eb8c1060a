* IMPROX noise: .noise on each held phase of the front end (switches held), an estimate
.include cells/improx.spice
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VBS vbs 0 {vdd}
IREF pgate 0 5u
XMB1 pgate pgate vbs vbs sg13_lv_pmos w=4u l=2u
XMB2 ibias pgate vbs vbs sg13_lv_pmos w=4u l=2u
* the sensor: 20 pF behind 1 kohm (its resistor is a noise source as in use)
RSE sense se 1k
CX se 0 20p
* trim code n = 64 (RANGE = 2, TRIM = 0): C_bal = 20.0 pF
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VR0 range0 0 0
VR1 range1 0 {vddd}
* the test bank off (TEST = 0), as in use
VTS0 test0 0 0
VTS1 test1 0 0
VTS2 test2 0 0
* static logic levels of the phase being analysed (set in .control)
VP1 p1i 0 0
VP3 p3i 0 0
VP24 p24i 0 0
VS2 s2i 0 0
VS4 s4i 0 0
VAMP ampi 0 0
VR1I r1i 0 0
VR2I r2i 0 0
VS21 s21i 0 0
VS22 s22i 0 0
VPDA pdai 0 0
VVAL validi 0 0
XC vdda vddd 0 sense vout ibias trim0 trim1 trim2 trim3 trim4 trim5 range0 range1
+ test0 test1 test2 p1i p3i p24i s2i s4i ampi r1i r2i s21i s22i pdai validi valid sum1 out1 x out2 vcm
+ improx_core
* a held phase has no DC path at SUM1 or X: 1 TH gives one, noiseless and invisible above 1 Hz
LDC1 out1 sum1 1T
LDC2 out2 x 1T
CL vout 0 5p
RL vout 0 1meg
* the input of .noise is only nominal: the post refers the output noise to the input
VIN vin 0 dc 0 ac 1
RIN vin 0 1k
.options rshunt=1e12
.control
set num_threads=1
op
let vh = v(vddd)
set vhs = "$&vh"
destroy all
* Ph2 sampling: bridge on SUM1, RST1 open, S2 closed, CSA2 in reset
alter vp24 dc = $vhs
alter vs2 dc = $vhs
alter vr2i dc = $vhs
* each phase's operating point, for the post's check that OUT1 and OUT2 sit near VCM
op
wrdata op_ph2.dat v(out1) v(vcm) v(out2)
noise v(out1) vin dec 20 1 1g
setplot noise1
wrdata psd_ph2.dat onoise_spectrum
destroy all
* Ph4 sampling: S4 closed instead of S2; C_SP11 sees OUT1 against X (held by RST2)
alter vs2 dc = 0
alter vs4 dc = $vhs
op
wrdata op_ph4.dat v(out1) v(vcm) v(out2)
noise v(out1,x) vin dec 20 1 1g
setplot noise1
wrdata psd_ph4.dat onoise_spectrum
destroy all
* AMP with S21 closed: RST1 on, RST2 open, A1 joined to A2
alter vs4 dc = 0
alter vp24 dc = 0
alter vr1i dc = $vhs
alter vr2i dc = 0
alter vamp dc = $vhs
alter vs21 dc = $vhs
op
wrdata op_amp.dat v(out1) v(vcm) v(out2)
noise v(out2) vin dec 20 1 1g
setplot noise1
wrdata psd_amp.dat onoise_spectrum
destroy all
* CSA2 reset with S22 closed (its reset level), Ph1 on the bridge
alter vamp dc = 0
alter vs21 dc = 0
alter vr2i dc = $vhs
alter vs22 dc = $vhs
alter vp1 dc = $vhs
op
wrdata op_rst.dat v(out1) v(vcm) v(out2)
noise v(out2) vin dec 20 1 1g
setplot noise1
wrdata psd_rst.dat onoise_spectrum
destroy all
* hold: all sampling switches open, the DDA drives VOUT
alter vs22 dc = 0
op
wrdata op_hold.dat v(out1) v(vcm) v(out2)
noise v(vout) vin dec 20 1 1g
setplot noise1
wrdata psd_hold.dat onoise_spectrum
echo "noise_runs = 5"
.endc
.end
