* model_dda: the DDA over its input range, with S21/S22 injection against level
.param vhalf={vdd/2}
* nine periods of 6 us, level k: V(C_SP21) - V(C_SP22) = u_k = umin + k du
.param tper=6u umin=-0.3 du=0.0875
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}          ; bench stand-ins of bias: VCM and 5 uA at IB3
ib3   ib3  0 dc 5u
vpda  pda  0 0
vpdab pdab 0 {vddd}
vs21  s21  0 pulse(0 {vddd} 3u 20n 20n 1.54u {tper})     ; S21 3-4.56 us: three ticks, as in use
vs21b s21b 0 pulse({vddd} 0 3u 20n 20n 1.54u {tper})
vs22  s22  0 pulse(0 {vddd} 0.5u 20n 20n 1.98u {tper})   ; S22 0.5-2.5 us at OUT2 = VCM (reset level)
vs22b s22b 0 pulse({vddd} 0 0.5u 20n 20n 1.98u {tper})
* OUT2 from a bench source through 10 kohm (CSA2's output side): VCM + u_k from 2.75 us
bo2   o2s 0 v = vhalf + (umin + du*floor(time/tper)) *
+ min(max((time - tper*floor(time/tper) - 2.75u)/50n, 0), 1)
ro2   o2s out2 10k

xdda  vdda 0 out2 vout vout vcm ib3 pda pdab s21 s21b s22 s22b dda
cl    vout 0 5p               ; VOUT's specified load
rl    vout 0 1meg

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save out2 vout vcm
* VOUT read at 5.6 us, 1.04 us (two ticks) after S21 opens, where the benches read the held sample
tran 10n 54u 0 10n
wrdata dda_tran.dat v(out2) v(vout) v(vcm)
echo "model_dda done"
.endc
.end
