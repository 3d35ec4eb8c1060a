* model block run: the DDA over its input range, with S21/S22 injection against level
* (a block run of bench model; the model's static transfer f3 and tau3 come from it)
*
* dda alone with the bench stand-ins of bias (5 uA at IB3, VCM at VDDA/2); OUT2 driven from
* a bench source through 10 kohm (CSA2's output side); VOUT with its specified load
* 5 pF || 1 Mohm. Nine periods of 6 us, level k: u_k = umin + k*du (V):
*   S22 0.5-2.5 us with OUT2 = VCM (the reset level); OUT2 to VCM + u_k at 2.75 us;
*   S21 3-4.56 us (three ticks, as in use); VOUT held after.
* Read: VOUT at 5.6 us (1.04 us after S21 opens: two ticks, where the benches read the
* held sample).
* Writes dda_tran.dat: time, v(out2), v(vout), v(vcm).

.param vhalf={vdd/2}
.param tper=6u umin=-0.3 du=0.0875
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}
ib3   ib3  0 dc 5u
vpda  pda  0 0
vpdab pdab 0 {vddd}
vs21  s21  0 pulse(0 {vddd} 3u 20n 20n 1.54u {tper})
vs21b s21b 0 pulse({vddd} 0 3u 20n 20n 1.54u {tper})
vs22  s22  0 pulse(0 {vddd} 0.5u 20n 20n 1.98u {tper})
vs22b s22b 0 pulse({vddd} 0 0.5u 20n 20n 1.98u {tper})
bo2   o2s 0 v = vhalf + (umin + du*floor(time/tper)) *
+ min(max((time - tper*floor(time/tper) - 2.75u)/50n, 0), 1)
ro2   o2s out2 10k

xdda  vdda 0 out2 vout vout vcm ib3 pda pdab s21 s21b s22 s22b dda
cl    vout 0 5p
rl    vout 0 1meg

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save out2 vout vcm
tran 10n 54u 0 10n
wrdata dda_tran.dat v(out2) v(vout) v(vcm)
echo "model_dda done"
.endc
.end
