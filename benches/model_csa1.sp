* model block run: csa1_core, OUT1 against charge over its swing, and its settling
* (a block run of bench model; the model's static transfer f1 and tau1 come from it)
*
* csa1_core alone with bench stand-ins (ideal, bench only): the 5 uA sink of bias at IB1,
* VCM at VDDA/2, X held by CSA2's virtual ground. The bridge stays in Ph2 (P24 on) so the
* sensor (20 pF behind 1 kohm) and a 20 pF bank stand-in sit on SUM1 as in Ph2 and Ph4:
* the feedback factor C_AMP1/(C_X + C_bal + C_AMP1) is the one of use.
* Thirteen periods of 8 us; in each, RST1 is closed for 0-2 us, opens at 2 us, and at 2.5 us
* a bench capacitor C_INJ = 1 pF on SUM1 takes a voltage step that delivers the charge
* q_k = qmin + k*dq (pC, k = 0..12) into SUM1; the step falls again at 7.5 us. OUT1 is read
* at 2.4 us (q = 0, RST1 open) and at 7.4 us (4.9 us after the step, less than Ph2's 6.25 us
* less its first tick). The charge, -+0.75 pC, covers what a phase delivers in use,
* (VDDA/2)(C_X - C_bal) for 1 pF and a trimmed offset up to 0.66 pC at ff_hot, and OUT1 =
* VCM -+ 0.25 V at the typical C_AMP1.
* Writes csa1_tran.dat: time, v(out1), v(inj), v(vcm).

.param vhalf={vdd/2}
.param tper=8u qmin=-0.75 dq=0.125 cinj=1p
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}
ib1   ib1  0 dc 5u
vx    x    0 {vhalf}
* control pairs at the digital supply level: bridge in Ph2, samplers and AMP open, powered up
vp1   p1   0 0
vp1b  p1b  0 {vddd}
vp3   p3   0 0
vp3b  p3b  0 {vddd}
vp24  p24  0 {vddd}
vp24b p24b 0 0
vr1   r1   0 pulse({vddd} 0 2u 20n 20n 5.96u {tper})
vr1b  r1b  0 pulse(0 {vddd} 2u 20n 20n 5.96u {tper})
vs2   s2   0 0
vs2b  s2b  0 {vddd}
vs4   s4   0 0
vs4b  s4b  0 {vddd}
vam   amp  0 0
vamb  ampb 0 {vddd}
vpda  pda  0 0
vpdab pdab 0 {vddd}
* sensor (bench model) and the bank stand-in
rsen  sense sen_c 1k
csen  sen_c 0 20p
cbal  bal 0 20p
* the charge of period k: a 50 ns ramp up at 2.5 us, down at 7.5 us (bench only)
binj  inj 0 v = (qmin + dq*floor(time/tper))*1e-12/cinj *
+ min(max((time - tper*floor(time/tper) - 2.5u)/50n, 0), 1) *
+ min(max((7.55u - (time - tper*floor(time/tper)))/50n, 0), 1)
cinj  inj sum1 {cinj}

xdut vdda 0 sense bal vcm sum1 sum1 out1 x ib1 pda pdab p1 p1b p3 p3b p24 p24b r1 r1b s2 s2b s4 s4b amp ampb csa1_core

* A1 and A2 have only capacitors while S2, S4 and AMP are open: a 1 Tohm shunt on every node
.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save out1 inj vcm
tran 10n 104u 0 10n
wrdata csa1_tran.dat v(out1) v(inj) v(vcm)
echo "model_csa1 done"
.endc
.end
