* stab_dda: loop gain of the output DDA, broken between VOUT and FB

VDDA vdda 0 {vdd}
VCM  vcm  0 {vdd/2}
IB3  ib3  0 5u
VPDA  pda  0 0
VPDAB pdab 0 {vddd}
* S21 on, so C_SP21 follows OUT2; S22 off
VS21  s21  0 {vddd}
VS21B s21b 0 0
VS22  s22  0 0
VS22B s22b 0 {vddd}
* OUT2 from a 10 kOhm source (CSA2's output side)
VO2   o2s  0 {vdd/2}
RO2   o2s  out2 10k

XDDA  vdda 0 out2 vout fb vcm ib3 pda pdab s21 s21b s22 s22b dda
* loop break: FB is a gate, so the series probe's injection is exact; T = -V(VOUT)/V(FB)
VPRB  fb vout dc 0 ac 1
* the specified load, 5 pF || 1 MOhm
CL    vout 0 5p
* the macro's top-level wiring on VOUT (to the pin) and OUT2 (bench stand-ins): its flat
* extraction less the leaves' own, python3 -m improx.wiring on the macro as drawn (design
* notes, "The macro")
CVOW  vout 0 18.2f
CO2W  out2 0 8.6f
RL    vout 0 1meg
* C_SP22's DC level (bench only)
RSP22 xdda.sp22 vcm 1e12

.control
save all
op
ac dec 40 10 1g
let tl = -v(vout)/v(fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_0 when tdb=0
meas ac ph_0 find tph at=ugf_0
let pm0 = 180 + ph_0
set pm0_s = $&pm0
* second held point: V(SP21) - V(SP22) = 0.25 V, the top of the output range
let vtop = v(vcm) + 0.25
alter VO2 dc=$&vtop
op
ac dec 40 10 1g
let tl = -v(vout)/v(fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_top when tdb=0
meas ac ph_top find tph at=ugf_top
let pm_top_deg = 180 + ph_top
let pm_0_deg = $pm0_s
* pm_deg: the lower of the two margins
let pm_deg = pm_0_deg
if pm_top_deg < pm_0_deg
  let pm_deg = pm_top_deg
end
print pm_0_deg pm_top_deg pm_deg
.endc
.end
