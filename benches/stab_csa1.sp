Loop stability of CSA1 (OTA1 through RST1), loop broken between SUM1 and INN1

* bench stand-ins (ideal, bench only): the 5 uA sink of bias at IB1, VCM, X at CSA2's virtual ground
.param vhalf={vdd/2}
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vcm   vcm  0 {vhalf}
ib1   ib1  0 dc 5u
vx    x    0 {vhalf}
* the macro's top-level wiring on X (11.8 fF, python3 -m improx.wiring on the macro as drawn)
* sits on this ideal source, so it bears on nothing here; stab_csa2 carries it
* control pairs (set per configuration below); RST1 on throughout: reset, beta = 1, the worst
vp1   p1   0 0
vp1b  p1b  0 {vddd}
vp3   p3   0 0
vp3b  p3b  0 {vddd}
vp24  p24  0 {vddd}
vp24b p24b 0 0
vr1   r1   0 {vddd}
vr1b  r1b  0 0
vs2   s2   0 {vddd}
vs2b  s2b  0 0
vs4   s4   0 0
vs4b  s4b  0 {vddd}
vam   amp  0 0
vamb  ampb 0 {vddd}
vpda  pda  0 0
vpdab pdab 0 {vddd}
* sensor (bench model): 20 pF behind 1 kohm
rsen  sense sen_c 1k
csen  sen_c 0 20p
* bank stand-in (bench only): 20 pF, the bank's value at n = 64. The deck instantiates no
* balbank, so it serves both the whole configuration and csa1_core's own analog one, which
* lists csa1_core alone (design review S11: the same 63.3 deg at ff_hot as with the bank)
cbal  bal 0 20p
* loop broken between the ports: V(INN1) = V(SUM1) + V(vprobe). INN1 is a gate, so the injection
* sees a high impedance on one side only (Middlebrook, voltage loop)
vprobe inn1 sum1 dc 0 ac 1

xdut vdda 0 sense bal vcm sum1 inn1 out1 x ib1 pda pdab p1 p1b p3 p3b p24 p24b r1 r1b s2 s2b s4 s4b amp ampb csa1_core

* A1 and A2 have only capacitors while S2, S4 and AMP are open: a 1 Tohm shunt on every node gives the
* operating point a DC path (1 Tohm on SUM1 is nothing beside RST1's few kohm)
.options rshunt=1e12

.control
set num_threads=1
save sum1 inn1 vdda
op
let vdd_op = v(vdda)
setplot const
let vd = op1.vdd_op
let pms = vector(3)
let fus = vector(3)
let k = 0
foreach cfg 1 2 3
* 1 s2: bridge on P24 (sensor and bank stand-in on SUM1), S2 closed (C_SP12 on OUT1)
  if $cfg = 1
    alter vp24 dc = $&vd
    alter vp24b dc = 0
    alter vs2 dc = $&vd
    alter vs2b dc = 0
  end
* 2 s4: as s2 with S4 closed instead (C_SP11 to X, X held at VCM)
  if $cfg = 2
    alter vs2 dc = 0
    alter vs2b dc = $&vd
    alter vs4 dc = $&vd
    alter vs4b dc = 0
  end
* 3 rails: bridge on the rails (Ph1), SUM1 bare, S2 and S4 open: the least load, highest crossover
  if $cfg = 3
    alter vs4 dc = 0
    alter vs4b dc = $&vd
    alter vp24 dc = 0
    alter vp24b dc = $&vd
    alter vp1 dc = $&vd
    alter vp1b dc = 0
  end
  ac dec 40 1 1g
  let t = -v(sum1)/v(inn1)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac loop_fu_hz when tdb=0 fall=1
  meas ac loop_phase_deg find tph at=loop_fu_hz
  let pm = 180 + loop_phase_deg
  set pl = $curplot
  setplot const
  let pms[k] = {$pl}.pm
  let fus[k] = {$pl}.loop_fu_hz
  let k = k + 1
end
let pm_s2_deg = pms[0]
let pm_s4_deg = pms[1]
let pm_rails_deg = pms[2]
* pm_deg: the least phase margin of the three configurations
let pm_deg = pms[0]
if pms[1] < pm_deg
  let pm_deg = pms[1]
end
if pms[2] < pm_deg
  let pm_deg = pms[2]
end
let fu_s2_mhz = fus[0]/1e6
let fu_rails_mhz = fus[2]/1e6
print pm_s2_deg pm_s4_deg pm_rails_deg fu_s2_mhz fu_rails_mhz
print pm_deg
.endc
.end
