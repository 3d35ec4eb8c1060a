bank_steps: C_bal(n) of the balancing bank by charge, every code n = 0..159

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
* TRIM and RANGE: static levels on VDDD, as the sequencer's registers hold them
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0
VR0 range0 0 0
VR1 range1 0 0
* BAL: VSS until 0.2 us, then a 10 ns ramp to VDDA, through 100 ohm and the charge meter VM. The
* CDS difference takes the bank's charge between the Ph1 (VSS) and Ph3 (VDDA) levels, so this
* charge over the swing is the C_bal that the front end sees, switches and wiring included
VB src 0 pwl(0 0 0.2u 0 0.21u {vdd})
RS src m 100
VM m bal 0
* the charge on an ideal 1 pF bench capacitor (Q = 1 pF x V(q)), integrated by the simulator's own
* formula: exact up to the Newton tolerances at any time step
FQ 0 q VM 1
CQ q 0 1p
RQ q 0 1e15
.ic v(q)=0

xdut vdda vddd 0 bal trim0 trim1 trim2 trim3 trim4 trim5 range0 range1 balbank

.options method=gear reltol=1e-4

.control
set num_threads=1
let vdig = @vddd[dc]
let qpre = vector(160)
let q2 = vector(160)
let q35 = vector(160)
let vbal = vector(160)
let code = vector(160)
let n = 0
while n < 160
* RANGE = min(n/32, 3), TRIM = n - 32 RANGE, as the trim search codes it
  let rg = floor(n / 32)
  if rg > 3
    let rg = 3
  end
  let tc = n - 32 * rg
  let lv = vdig * (tc - 2 * floor(tc / 2))
  alter vt0 dc = $&lv
  let lv = vdig * (floor(tc / 2) - 2 * floor(tc / 4))
  alter vt1 dc = $&lv
  let lv = vdig * (floor(tc / 4) - 2 * floor(tc / 8))
  alter vt2 dc = $&lv
  let lv = vdig * (floor(tc / 8) - 2 * floor(tc / 16))
  alter vt3 dc = $&lv
  let lv = vdig * (floor(tc / 16) - 2 * floor(tc / 32))
  alter vt4 dc = $&lv
  let lv = vdig * floor(tc / 32)
  alter vt5 dc = $&lv
  let lv = vdig * (rg - 2 * floor(rg / 2))
  alter vr0 dc = $&lv
  let lv = vdig * floor(rg / 2)
  alter vr1 dc = $&lv
  save v(q) v(bal)
  tran 5n 3.75u
* Q just before the step, 2 us after it (the slowest bit's tau is ~160 ns at ss_cold) and 3.5 us
* after it: the last two give the leakage of the switches that are off, which the post removes
  meas tran mpre find v(q) at=0.19u
  meas tran m2 find v(q) at=2.21u
  meas tran m35 find v(q) at=3.71u
  meas tran mv find v(bal) at=2.21u
  meas tran mv0 find v(bal) at=0.19u
  set tp = $curplot
  setplot const
  let qpre[n] = {$tp}.mpre * 1p
  let q2[n] = {$tp}.m2 * 1p
  let q35[n] = {$tp}.m35 * 1p
  let vbal[n] = {$tp}.mv - {$tp}.mv0
  let code[n] = n
  destroy {$tp}
  let n = n + 1
end
set numdgt=12
set width=400
set height=100000
* for the post (benches/bank_steps_post.py), which prints the figures
print code qpre q2 q35 vbal > bank_steps.txt
echo "bank_codes = 160"
.endc
.end
