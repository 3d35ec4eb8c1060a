OTA1 operating point, saturation margin and common-mode range (csa1_core in reset, unity feedback)

* bench stand-ins (ideal, bench only): the 5 uA sink of bias at IB1, VCM, X held by CSA2's virtual ground
.param vhalf={vdd/2}
vdda  vdda 0 {vdd}
vcm   vcm  0 {vhalf}
ib1   ib1  0 dc 5u
vx    x    0 {vhalf}
* the macro's top-level wiring on X (11.8 fF, python3 -m improx.wiring on the macro as drawn)
* sits on this ideal source, so it bears on nothing here; stab_csa2 carries it
* control pairs at the digital supply level: reset on, Ph1 on, all else off, powered up
vp1   p1   0 {vddd}
vp1b  p1b  0 0
vp3   p3   0 0
vp3b  p3b  0 {vddd}
vp24  p24  0 0
vp24b p24b 0 {vddd}
vr1   r1   0 {vddd}
vr1b  r1b  0 0
vs2   s2   0 0
vs2b  s2b  0 {vddd}
vs4   s4   0 0
vs4b  s4b  0 {vddd}
vam   amp  0 0
vamb  ampb 0 {vddd}
vpda  pda  0 0
vpdab pdab 0 {vddd}
* sensor (bench model) and a 20 pF bank stand-in
rsen  sense sen_c 1k
csen  sen_c 0 20p
cbal  bal 0 20p
* unity feedback (RST1 on, SUM1 = OUT1) closed through the probe: V(INN1) = V(SUM1) + V(vprobe);
* its DC level shifts OUT1 while both inputs stay at VDDA/2
vprobe inn1 sum1 dc 0 ac 1

xdut vdda 0 sense bal vcm sum1 inn1 out1 x ib1 pda pdab p1 p1b p3 p3b p24 p24b r1 r1b s2 s2b s4 s4b amp ampb csa1_core

* bench replicas (bench only) of the tail M0 and the pair M1, M2 of cells/csa1_core.spice, same
* sizes, each terminal at the voltage of the DUT's own net through a unity VCVS (no load on the DUT):
* those nets keep their names in the extracted core, where the devices themselves are renumbered
etail rtail 0 xdut.tail 0 1
efl   rfl   0 xdut.fl   0 1
efr   rfr   0 xdut.fr   0 1
evbn  rvbn  0 xdut.vbn  0 1
xr0   rtail rvbn 0     0 sg13_lv_nmos w=72u l=2u ng=9
xr1   rfl   vcm  rtail 0 sg13_lv_nmos w=40u l=1u ng=4
xr2   rfr   inn1 rtail 0 sg13_lv_nmos w=40u l=1u ng=4

* A1 and A2 have only capacitors while S2, S4 and AMP are open: a 1 Tohm shunt on every node gives the
* operating point a DC path (1 Tohm on SUM1 is nothing beside RST1's few kohm)
.options rshunt=1e12

.control
set num_threads=1
save out1 sum1 inn1 vdda
op
* sat_margin_mv: least VDS - VDSAT (PSP103's vds, vdss) over the pair and the tail, + input at VDDA/2
let m0 = @n.xr0.nsg13_lv_nmos[vds] - @n.xr0.nsg13_lv_nmos[vdss]
let m1 = @n.xr1.nsg13_lv_nmos[vds] - @n.xr1.nsg13_lv_nmos[vdss]
let m2 = @n.xr2.nsg13_lv_nmos[vds] - @n.xr2.nsg13_lv_nmos[vdss]
let marg = m0
if m1 < marg
  let marg = m1
end
if m2 < marg
  let marg = m2
end
let sat_margin_mv = 1000*marg
let vout_op = v(out1)
let vdd_op = v(vdda)
print sat_margin_mv
setplot const
let vdd0 = op1.vdd_op
let vh = vdd0/2

* a0_db: open-loop gain at 1 Hz at VDDA/2 (loop gain with beta = 1); a0_swing_db: the least with
* OUT1 held at VDDA/2 -+ 0.25 V
let gsw = vector(3)
let k = 0
foreach d 0 0.25 -0.25
  alter vprobe dc = $d
  ac lin 1 1 1
  let g = db(-v(sum1)/v(inn1))
  set pl = $curplot
  setplot const
  let gsw[k] = {$pl}.g
  let k = k + 1
end
let a0_db = gsw[0]
let a0_swing_db = gsw[1]
if gsw[2] < a0_swing_db
  let a0_swing_db = gsw[2]
end
print a0_db a0_swing_db

* cm_low_mv, cm_high_mv: + input levels where the open-loop gain falls 3 dB from its value at
* VDDA/2, swept from 0.1 V to VDDA in 10 mV steps with OUT1 held at VDDA/2, so the range is the
* input stage's own; an edge that is not reached inside the supply prints as the sweep end
let npts = floor((vdd0 - 0.1)/0.01 + 1e-6) + 1
let vin = vector(npts)*0.01 + 0.1
let gcm = vector(npts)
let k = 0
while k < npts
  let vc = vin[k]
  let dv = vin[k] - vh
  alter vcm dc = $&vc
  alter vprobe dc = $&dv
  ac lin 1 1 1
  let g = db(-v(sum1)/v(inn1))
  set pl = $curplot
  setplot const
  let gcm[k] = {$pl}.g
  let k = k + 1
end
* reference: the point nearest VDDA/2; edges: first points beyond -3 dB on either side
let kc = floor((vh - 0.1)/0.01 + 0.5)
let gref = gcm[kc]
let cm_low = vin[0]
let k = kc
while k > 0
  if gcm[k-1] < gref - 3
    let cm_low = vin[k-1] + 0.01*(gcm[k-1] - (gref - 3))/(gcm[k-1] - gcm[k])
    break
  end
  let k = k - 1
end
let cm_high = vin[npts-1]
let k = kc
while k < npts - 1
  if gcm[k+1] < gref - 3
    let cm_high = vin[k] + 0.01*(gcm[k] - (gref - 3))/(gcm[k] - gcm[k+1])
    break
  end
  let k = k + 1
end
let cm_low_mv = 1000*cm_low
let cm_high_mv = 1000*cm_high
print cm_low_mv cm_high_mv
.endc
.end
