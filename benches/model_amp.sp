* model_amp: the AMP transfer, C_SP11/C_SP12 with S2, S4 and AMP (csa1_core) into CSA2
.param vhalf={vdd/2}
* nine periods of 14 us, level k: V4 - V2 = d_k = dmin + k dd, over the held difference's range
.param tper=14u dmin=-0.6 dd=0.15
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}          ; bench stand-ins of bias: VCM and 5 uA at IB2, IB3
ib2   ib2  0 dc 5u
ib3   ib3  0 dc 5u
* csa1_core: OTA1 off (its PDA on) so that OUT1 is set from the bench source exactly; RST1 and
* Ph1 held as in AMP; the samplers and AMP switched as in use
vpd1  pd1  0 {vddd}
vpd1b pd1b 0 0
vp1   p1   0 {vddd}
vp1b  p1b  0 0
vp3   p3   0 0
vp3b  p3b  0 {vddd}
vp24  p24  0 0
vp24b p24b 0 {vddd}
vr1   r1   0 {vddd}
vr1b  r1b  0 0
vs2   s2   0 pulse(0 {vddd} 0.5u 20n 20n 1.98u {tper})   ; S2 0.5-2.5 us: V2 = VCM - d_k/2
vs2b  s2b  0 pulse({vddd} 0 0.5u 20n 20n 1.98u {tper})
vs4   s4   0 pulse(0 {vddd} 3u 20n 20n 1.98u {tper})     ; S4 3-5 us: V4 = VCM + d_k/2, X held by RST2
vs4b  s4b  0 pulse({vddd} 0 3u 20n 20n 1.98u {tper})
vam   amp  0 pulse(0 {vddd} 6u 20n 20n 4.98u {tper})     ; AMP 6-11 us, a tick after RST2 opens, as in use
vamb  ampb 0 pulse({vddd} 0 6u 20n 20n 4.98u {tper})
vpda  pda  0 0                ; csa2 and dda powered up
vpdab pdab 0 {vddd}
vr2   r2   0 pulse({vddd} 0 5.5u 20n 20n 5.98u {tper})   ; RST2 open 5.5-11.5 us
vr2b  r2b  0 pulse(0 {vddd} 5.5u 20n 20n 5.98u {tper})
vs21  s21  0 {vddd}           ; S21 on: the next stage loads OUT2 as in AMP
vs21b s21b 0 0
vs22  s22  0 0
vs22b s22b 0 {vddd}
rsen  sense sen_c 1k          ; the sensor and the bank's stand-in on the bridge (rails in Ph1)
csen  sen_c 0 20p
cbal  bal 0 20p
* OUT1 forced through 100 ohm: VCM - d_k/2 until 2.75 us of each period, then VCM + d_k/2
bo1   o1s 0 v = vhalf + 0.5*(dmin + dd*floor(time/tper)) *
+ (2*min(max((time - tper*floor(time/tper) - 2.75u)/50n, 0), 1) - 1)
ro1   o1s out1 100

xcsa1 vdda 0 sense bal vhalf_n sum1 sum1 out1 x 0 pd1 pd1b p1 p1b p3 p3b p24 p24b r1 r1b s2 s2b s4 s4b amp ampb csa1_core
vvh   vhalf_n 0 {vhalf}
xcsa2 vdda 0 x x out2 vcm ib2 pda pdab r2 r2b csa2
xdda  vdda 0 out2 vout vout vcm ib3 pda pdab s21 s21b s22 s22b dda
cl    vout 0 5p               ; VOUT's specified load
rl    vout 0 1meg

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save out1 out2 vcm
* read (improx/model.py, AMP_DECK): V2 at 2.45 us, V4 at 4.95 us, OUT2's reset level at
* 5.45 us, OUT2 at 10.95 us (4.95 us of AMP: S21 closes 5 ticks into AMP's 9)
tran 10n 126u 0 10n
wrdata amp_tran.dat v(out1) v(out2) v(vcm)
echo "model_amp done"
.endc
.end
