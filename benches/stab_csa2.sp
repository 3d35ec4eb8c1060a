* stab_csa2: loop gain of the CSA2 amplifier, broken between X and INN2

* csa2 alone with bench stand-ins, so the deck serves the whole configuration and csa2's own
VDDA vdda 0 {vdd}
VCM  vcm  0 {vdd/2}
IB2  ib2  0 5u
VPDA  pda  0 0
VPDAB pdab 0 {vddd}
VDDDR vdddr 0 {vddd}
* control pairs (held levels; the .control block alters them per configuration)
VR2   r2   0 {vddd}
VR2B  r2b  0 0
VS21  s21  0 0
VS21B s21b 0 {vddd}
VS22  s22  0 {vddd}
VS22B s22b 0 0

XCSA2 vdda 0 x inn2 out2 vcm ib2 pda pdab r2 r2b csa2
* the macro's top-level wiring on X and OUT2 (bench stand-ins): its flat extraction less the
* leaves' own, python3 -m improx.wiring on the macro as drawn (design notes, "The macro")
CXW   x    0 11.8f
CO2W  out2 0 8.6f
* loop break: INN2 is a gate, so the series probe's injection is exact; T = -V(X)/V(INN2)
VPRB  inn2 x dc 0 ac 1
* C_SP11 and C_SP12 as in csa1_core; A1 held at VCM in reset (VA1 a stiff source)
XCSP11 a1 x cap_cmim w=36.5u l=36.5u
XCSP12 a1 0 cap_cmim w=36.5u l=36.5u
RA1   a1 a1s 1
VA1   a1s 0 {vdd/2}
* gives X its DC level in the amp configuration; invisible above 1 Hz
LDC   out2 x 1e12
* next stage (bench stand-in for the dda's input side): the transmission gates S21 and S22
* at the dda's sizes, C_SP21 and C_SP22 (1 pF, bottom plate on VSS) and on each the gate of
* one DDA input device (20/2 um ng=4) at its operating current, its source held at AC
* ground: the whole of Cgs, more load than the degenerated pair presents (the margins
* stay within 0.2 deg of those with the dda's schematic in its place at tt, ss_cold, ff_hot)
XS21N out2 s21  sp21 0    sg13_lv_nmos w=0.5u l=0.5u
XS21P out2 s21b sp21 vdda sg13_lv_pmos w=0.5u l=0.5u
XS22N out2 s22  sp22 0    sg13_lv_nmos w=0.5u l=0.5u
XS22P out2 s22b sp22 vdda sg13_lv_pmos w=0.5u l=0.5u
XC21  sp21 0 cap_cmim w=25.8u l=25.8u
XC22  sp22 0 cap_cmim w=25.8u l=25.8u
XG21  vdda sp21 gs21 0 sg13_lv_nmos w=20u l=2u ng=4
XG22  vdda sp22 gs22 0 sg13_lv_nmos w=20u l=2u ng=4
IG21  gs21 0 2.3u
IG22  gs22 0 2.3u
CG21  gs21 0 1u
CG22  gs22 0 1u

.control
save all
* --- reset configuration: RST2 on (unity feedback through the TG and C_AMP2), S22 on
op
ac dec 40 10 1g
let tl = -v(x)/v(inn2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_reset when tdb=0
meas ac ph_reset find tph at=ugf_reset
let pmr = 180 + ph_reset
set pmr_s = $&pmr
* --- amp configuration: RST2 off, A1 floats on C_SP12, S22 off, S21 on
let vdl = v(vdddr)
alter RA1 resistance = 1e12
alter VR2 dc=0
alter VR2B dc=$&vdl
alter VS22 dc=0
alter VS22B dc=$&vdl
alter VS21 dc=$&vdl
alter VS21B dc=0
op
ac dec 40 10 1g
let tl = -v(x)/v(inn2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf_amp when tdb=0
meas ac ph_amp find tph at=ugf_amp
let pm_amp_deg = 180 + ph_amp
let pm_reset_deg = $pmr_s
* pm_deg: the lower of the two margins
let pm_deg = pm_reset_deg
if pm_amp_deg < pm_reset_deg
  let pm_deg = pm_amp_deg
end
print pm_reset_deg pm_amp_deg pm_deg
.endc
.end
