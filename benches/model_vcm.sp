* model_vcm: bias alone, VCM's level and its rise after power-down release
vdda  vdda 0 {vdd}
* IBIAS from the bench's kit PMOS mirror (5 uA) on its own supply, as in the whole-circuit benches
vbs   vbs  0 {vdd}
iref  pgate 0 5u
xmb1  pgate pgate vbs vbs sg13_lv_pmos w=4u l=2u
xmb2  ibias pgate vbs vbs sg13_lv_pmos w=4u l=2u
vpda  pda  0 pwl(0 {vddd} 2u {vddd} 2.02u 0)   ; released at 2 us
vpdab pdab 0 pwl(0 0 2u 0 2.02u {vddd})
* IB1-IB3 into bench diodes at VDDA - 0.45 V, the stand-ins of the blocks' PMOS diodes
vd1   ib1  vdl 0
vd2   ib2  vdl 0
vd3   ib3  vdl 0
vdl   vdl  0 {vdd-0.45}
xbias vdda 0 ibias vcm ib1 ib2 ib3 pda pdab bias
cvw   vcm 0 40f               ; VCM's wire; with the three pairs' gates, under 1 % of its 10 pF

.options rshunt=1e12 method=gear reltol=1e-4

.control
set num_threads=1
save vcm
tran 10n 42u 0 10n
wrdata vcm_tran.dat v(vcm)
echo "model_vcm done"
.endc
.end
