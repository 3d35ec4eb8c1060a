Start-up of bias from power-down: VCM and the three bias currents 30 us after PDA falls

* bias alone with bench stand-ins for its loads: the deck instantiates no other leaf
.param vhalf={vdd/2}
vdda  vdda 0 {vdd}
* bench current: kit PMOS mirror on its own bench supply at VDDA, as in the whole-circuit benches
vbs   vbs  0 {vdd}
iref  pgate 0 5u
xmb1  pgate pgate vbs vbs sg13_lv_pmos w=4u l=2u
xmb2  ibm   pgate vbs vbs sg13_lv_pmos w=4u l=2u
vibm  ibm ibias 0
* power-down, 0.5 ns edges: DC = active, so op gives the settled values; the transient starts in
* power-down, releases at 5 us (start A), sleeps 150-170 us with VCM floating and releases at 170 us (start B)
vpda  pda  0 dc 0 pwl(0 {vddd} 5u {vddd} 5.0005u 0 150u 0 150.0005u {vddd} 170u {vddd} 170.0005u 0)
vpdab pdab 0 dc {vddd} pwl(0 0 5u 0 5.0005u {vddd} 150u {vddd} 150.0005u 0 170u 0 170.0005u {vddd})
* loads of IB1 (csa1_core), IB2 (csa2), IB3 (dda): kit PMOS diodes of the blocks' sizes and their
* power-down pull-ups, each through a 0 V source that reads its current
xd1   d1 d1 vdda vdda sg13_lv_pmos w=20u l=1u ng=4
xu1   d1 pdab vdda vdda sg13_lv_pmos w=0.5u l=0.13u
vm1   d1 ib1 0
xd2   d2 d2 vdda vdda sg13_lv_pmos w=4u l=2u
xu2   d2 pdab vdda vdda sg13_lv_pmos w=0.5u l=0.13u
vm2   d2 ib2 0
xd3   d3 d3 vdda vdda sg13_lv_pmos w=4u l=2u
xu3   d3 pdab vdda vdda sg13_lv_pmos w=0.5u l=0.13u
vm3   d3 ib3 0
* VCM's load in use: the gates of the three pairs (cgg 0.43 pF summed at tt, rounded up)
cvl   vcm 0 0.5p

xdut vdda 0 ibias vcm ib1 ib2 ib3 pda pdab bias

* start A: VCM discharged when the power-down state is solved
.ic v(vcm)=0
.options method=gear reltol=1e-4

.control
set num_threads=1
save vcm vm1#branch vm2#branch vm3#branch
op
let vf = v(vcm)
let i1f = i(vm1)
let i2f = i(vm2)
let i3f = i(vm3)
echo "settled (op): VCM $&vf V, IB1 $&i1f A, IB2 $&i2f A, IB3 $&i3f A"
tran 10n 300u 0 50n
* --- start A (release at 5 us, read at 35 us) and start B (release at 170 us, read at 200 us)
meas tran va  find v(vcm) at=35u
meas tran i1a find i(vm1) at=35u
meas tran i2a find i(vm2) at=35u
meas tran i3a find i(vm3) at=35u
meas tran vb  find v(vcm) at=200u
meas tran i1b find i(vm1) at=200u
meas tran i2b find i(vm2) at=200u
meas tran i3b find i(vm3) at=200u
* --- the transient's own settled values: before the second sleep and at the end
meas tran vs1  find v(vcm) at=145u
meas tran i1s1 find i(vm1) at=145u
meas tran i2s1 find i(vm2) at=145u
meas tran i3s1 find i(vm3) at=145u
meas tran vs2  find v(vcm) at=300u
meas tran i1s2 find i(vm1) at=300u
meas tran i2s2 find i(vm2) at=300u
meas tran i3s2 find i(vm3) at=300u
* --- each start: VCM in mV and the largest current distance in %
let vf  = op1.vf
let vcm_err_a_mv = 1e3*abs(va - vf)
let vcm_err_b_mv = 1e3*abs(vb - vf)
let ea = vector(3)
let eb = vector(3)
let es = vector(6)
let ea[0] = 100*abs(i1a/op1.i1f - 1)
let ea[1] = 100*abs(i2a/op1.i2f - 1)
let ea[2] = 100*abs(i3a/op1.i3f - 1)
let eb[0] = 100*abs(i1b/op1.i1f - 1)
let eb[1] = 100*abs(i2b/op1.i2f - 1)
let eb[2] = 100*abs(i3b/op1.i3f - 1)
let es[0] = 100*abs(i1s1/op1.i1f - 1)
let es[1] = 100*abs(i2s1/op1.i2f - 1)
let es[2] = 100*abs(i3s1/op1.i3f - 1)
let es[3] = 100*abs(i1s2/op1.i1f - 1)
let es[4] = 100*abs(i2s2/op1.i2f - 1)
let es[5] = 100*abs(i3s2/op1.i3f - 1)
let ib_err_a_pct = vecmax(ea)
let ib_err_b_pct = vecmax(eb)
let settle_vcm_uv = 1e6*max(abs(vs1 - vf), abs(vs2 - vf))
let settle_ib_pct = vecmax(es)
let vcm_err_mv = max(vcm_err_a_mv, vcm_err_b_mv)
let ib_err_pct = max(ib_err_a_pct, ib_err_b_pct)
* the settled reference holds only if the transient reached it (2 uV, 0.01 %): a run that did not
* settle prints 999 and cannot pass
if settle_vcm_uv > 2 | settle_ib_pct > 0.01
  echo "bias_start: the transient did not reach the operating point: figures void"
  let vcm_err_mv = 999
  let ib_err_pct = 999
end
let vcm_final_v = vf
let ib1_final_ua = 1e6*op1.i1f
let ib2_final_ua = 1e6*op1.i2f
let ib3_final_ua = 1e6*op1.i3f
print vcm_final_v ib1_final_ua ib2_final_ua ib3_final_ua
print vcm_err_a_mv vcm_err_b_mv ib_err_a_pct ib_err_b_pct settle_vcm_uv settle_ib_pct
* figures: magnitudes, the worse of starts A and B
print vcm_err_mv ib_err_pct
.endc
.end
