* model_bank: the balancing bank's capacitance against its code
vdda  vdda 0 {vdd}
vddd  vddd 0 {vddd}
vb    bal  0 dc {vdd/2} ac 1     ; BAL at VCM, where the bridge shares it in Ph2 and Ph4
vt0   t0 0 0
vt1   t1 0 0
vt2   t2 0 0
vt3   t3 0 0
vt4   t4 0 0
vt5   t5 0 0
vr0   r0 0 0
vr1   r1 0 0
xbank vdda vddd 0 bal t0 t1 t2 t3 t4 t5 r0 r1 balbank

.control
set num_threads=1
op
let vhl = v(vddd)
set vh = "$&vhl"
* C = Im(I)/(2 pi f) at 10 kHz, far below every bit's switch corner (tau <= 160 ns)
* code 0
ac lin 1 10k 10k
let cbank_0 = -imag(i(vb))/(2*pi*10e3)
print cbank_0
* code 32: RANGE0
alter vr0 dc = $vh
ac lin 1 10k 10k
let cbank_32 = -imag(i(vb))/(2*pi*10e3)
print cbank_32
* code 64: RANGE1
alter vr0 dc = 0
alter vr1 dc = $vh
ac lin 1 10k 10k
let cbank_64 = -imag(i(vb))/(2*pi*10e3)
print cbank_64
* code 96: RANGE1 RANGE0
alter vr0 dc = $vh
ac lin 1 10k 10k
let cbank_96 = -imag(i(vb))/(2*pi*10e3)
print cbank_96
* code 128: RANGE1 RANGE0 TRIM5
alter vt5 dc = $vh
ac lin 1 10k 10k
let cbank_128 = -imag(i(vb))/(2*pi*10e3)
print cbank_128
* code 159: RANGE1 RANGE0 and every TRIM bit
alter vt0 dc = $vh
alter vt1 dc = $vh
alter vt2 dc = $vh
alter vt3 dc = $vh
alter vt4 dc = $vh
ac lin 1 10k 10k
let cbank_159 = -imag(i(vb))/(2*pi*10e3)
print cbank_159
echo "model_bank done"
.endc
.end
