testbank_caps: C_T(k) of the test-capacitor bank by charge, every code k = 0..7
* The bank alone (its extracted netlist in the analog configuration), fed from {vdd} (VDDA)
* and {vddd} (VDDD); TEST2..TEST0 = k are static levels on VDDD, as the sequencer's registers
* hold them. For each code SENSE is driven from a real source (100 ohm) from VSS to VDDA: the
* CDS difference of the front end takes the electrode side's charge between the Ph1 (VDDA) and
* Ph3 (VSS) levels, so this charge over the swing is the capacitance that the test bank adds
* to the electrode, with every switch's junction and channel and every wire of the drawn bank
* in it. C_T(0) is the off bank's own capacitance on SENSE, so the eight values are absolute.
* The source's current is integrated on an ideal 1 pF bench capacitor (Q = 1 pF x V(q)) by
* the simulator's own integration formula. Q is read just before the step, 2 us after it
* (settled to ~1e-5: the slowest bit's tau is ~20 ns at ss_cold) and 3.5 us after it; the
* last two give the leakage of the switches that are off (minimum length, VGS = 0,
* VDS = VDDA), removed back to the step as bench bank_steps does:
*   C_T(k) = [q_a - q_pre - (q_b - q_a) (t_a - t_step) / (t_b - t_a)] / dV(SENSE)
* with t_step 0.205 us, t_a 2.21 us, t_b 3.71 us.
* Writes testbank_caps.txt in the run folder, one line per code: k C_T(k) (F), k = 0..7;
* benches/testbank_caps_post.py fits their line and prints the figures.

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VT0 test0 0 0
VT1 test1 0 0
VT2 test2 0 0
* SENSE: VSS until 0.2 us, then a 10 ns ramp to VDDA, through 100 ohm and the charge meter VM
VS src 0 pwl(0 0 0.2u 0 0.21u {vdd})
RS src m 100
VM m sense 0
FQ 0 q VM 1
CQ q 0 1p
RQ q 0 1e15
.ic v(q)=0

xdut vdda vddd 0 sense test0 test1 test2 testbank

.options method=gear reltol=1e-4

.control
set num_threads=1
let vdig = @vddd[dc]
let k = 0
while k < 8
  let lv = vdig * (k - 2 * floor(k / 2))
  alter vt0 dc = $&lv
  let lv = vdig * (floor(k / 2) - 2 * floor(k / 4))
  alter vt1 dc = $&lv
  let lv = vdig * floor(k / 4)
  alter vt2 dc = $&lv
  save v(q) v(sense)
  tran 5n 3.75u
  meas tran mpre find v(q) at=0.19u
  meas tran ma find v(q) at=2.21u
  meas tran mb find v(q) at=3.71u
  meas tran mv find v(sense) at=2.21u
  meas tran mv0 find v(sense) at=0.19u
  set tp = $curplot
  setplot const
  let leak = ({$tp}.mb - {$tp}.ma) / (3.71u - 2.21u)
  let ct = ({$tp}.ma - {$tp}.mpre) * 1p - leak * 1p * (2.21u - 0.205u)
  let ct = ct / ({$tp}.mv - {$tp}.mv0)
  if k = 0
    echo "$&k $&ct" > testbank_caps.txt
  else
    echo "$&k $&ct" >> testbank_caps.txt
  end
  destroy {$tp}
  let k = k + 1
end
echo "testbank_codes = 8"
.endc
.end
