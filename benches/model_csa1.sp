* model_csa1: csa1_core alone, OUT1 against the charge into SUM1 over its swing and past it
.param vhalf={vdd/2}
* 13 fitted levels -+0.75 pC (a phase's charge for 1 pF plus a trimmed offset at ff_hot,
* OUT1 = VCM -+ 0.25 V at typical C_AMP1), then +-qclip, where OUT1 must stop at its swing's ends
.param tper=8u qmin=-0.75 dq=0.125 cinj=1p qclip=2.5 nlev=13
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}          ; bench stand-ins (ideal, bench only): VCM, bias's 5 uA sink
ib1   ib1  0 dc 5u
vx    x    0 {vhalf}          ; X held by CSA2's virtual ground
* control pairs at the digital supply level: bridge in Ph2, samplers and AMP open, powered up
vp1   p1   0 0
vp1b  p1b  0 {vddd}
vp3   p3   0 0
vp3b  p3b  0 {vddd}
vp24  p24  0 {vddd}           ; Ph2 all through: sensor and bank on SUM1 give the feedback factor in use
vp24b p24b 0 0
vr1   r1   0 pulse({vddd} 0 2u 20n 20n 5.96u {tper})   ; RST1 opens at 2 us of each period
vr1b  r1b  0 pulse(0 {vddd} 2u 20n 20n 5.96u {tper})
vs2   s2   0 0
vs2b  s2b  0 {vddd}
vs4   s4   0 0
vs4b  s4b  0 {vddd}
vam   amp  0 0
vamb  ampb 0 {vddd}
vpda  pda  0 0
vpdab pdab 0 {vddd}
rsen  sense sen_c 1k          ; the sensor (bench model): 20 pF behind 1 kohm
csen  sen_c 0 20p
cbal  bal 0 20p               ; the bank's stand-in at the nominal code
* the charge of period k into SUM1 through C_INJ: a 50 ns ramp up at 2.5 us, down at 7.5 us;
* OUT1 is read at 2.4 us (q = 0) and 7.4 us (4.9 us after the step: Ph2's 6.25 us less a tick)
binj  inj 0 v = (floor(time/tper) < nlev ? qmin + dq*floor(time/tper) :
+ (floor(time/tper) < nlev + 1 ? qclip : -qclip))*1e-12/cinj *
+ min(max((time - tper*floor(time/tper) - 2.5u)/50n, 0), 1) *
+ min(max((7.55u - (time - tper*floor(time/tper)))/50n, 0), 1)
cinj  inj sum1 {cinj}

xdut vdda 0 sense bal vcm sum1 sum1 out1 x ib1 pda pdab p1 p1b p3 p3b p24 p24b r1 r1b s2 s2b s4 s4b amp ampb csa1_core

* A1 and A2 have only capacitors while S2, S4 and AMP are open: a 1 Tohm shunt on every node
.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save out1 inj vcm
tran 10n 120u 0 10n
wrdata csa1_tran.dat v(out1) v(inj) v(vcm)
echo "model_csa1 done"
.endc
.end
