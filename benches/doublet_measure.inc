* Compensation-branch measures of the doublet bench, shared with the test decks in tests/cases
* Needs the loop break (vinject, sense, line), the tap source vtap, the AC grounds rground1 on d1
* (current read in vd1) and rground2 on n2, and the test currents ifbr, ic2b, ic2a and ic1a into
* the nodes fbr, c2b, c2a and c1a of xcore.xota, as benches/doublet.sp has them.

.control
set num_threads=1
let probe = 10k
set probe = "$&probe"

* Each analysis makes a new plot, so every result is carried to the end in a variable.
* Every one starts non-physical, so a measure that fails is caught below.
set fu = -1
set r_m = -1
set share = 0
set r_m_sw = -1
set r2 = -1
set cc2 = -1
set r1 = -1
set cc1 = -1
set gm1 = -1

* loop gain and fu with the grounds out
alter vinject acmag=1
ac dec 40 1 1g
let loop_db = db(-v(line) / v(sense))
let unity = -1
meas ac unity when loop_db=0 fall=1
set fu = "$&unity"
alter vinject acmag=0

* grounds in
alter rground1 = 1e-3
alter rground2 = 1e-3

* fbr: mid-node impedance and the share that reaches d1
alter ifbr acmag=1
ac lin 1 $probe $probe
let value = real(v(xcore.xota.fbr))
set r_m = "$&value"
let value = real(i(vd1))
set share = "$&value"
alter ifbr acmag=0

* c2b: mid node with its hold switch
alter ic2b acmag=1
ac lin 1 $probe $probe
let value = real(v(xcore.xota.c2b))
set r_m_sw = "$&value"
alter ic2b acmag=0

* c2a and c1a: whole branch resistance R to the mid node and capacitor C to the far end
* With u the node voltage and w the voltage across C, the test current is u / R + j omega C w.
* Its imaginary part gives omega C = -Im(u) / (R Re(w)), and its real part then gives R.
alter ic2a acmag=1
ac lin 1 $probe $probe
let u = v(xcore.xota.c2a)
let w = v(xcore.xota.c2a) - v(line)
let value = real(u) + imag(u) * imag(w) / real(w)
set r2 = "$&value"
let value = -imag(u) / (value * real(w)) / (2 * pi * $probe)
set cc2 = "$&value"
alter ic2a acmag=0
alter ic1a acmag=1
ac lin 1 $probe $probe
let u = v(xcore.xota.c1a)
let w = v(xcore.xota.c1a) - v(xcore.xota.n2)
let value = real(u) + imag(u) * imag(w) / real(w)
set r1 = "$&value"
let value = -imag(u) / (value * real(w)) / (2 * pi * $probe)
set cc1 = "$&value"
alter ic1a acmag=0

* gm1 into the grounded d1
alter vtap acmag=1
ac lin 1 $probe $probe
let value = abs(real(i(vd1)) / real(v(tap)))
set gm1 = "$&value"

* figures
let fu = $fu
let r_m = $r_m
let share = $share
let r_m_sw = $r_m_sw
let r1 = $r1
let r2 = $r2
let cc1 = $cc1
let cc2 = $cc2
let gm1 = $gm1
if fu le 0 | r_m le 0 | r_m_sw le r_m | r2 le 0 | r1 le 0 | cc1 le 0 | cc2 le 0 | gm1 le 0 | share eq 0
  echo "doublet_error: a measure gave no value or a non-physical one"
  quit 1
end
let f = abs(share)
let bound = f / (gm1 * r_m_sw)
let r_m_kohm = r_m / 1k
let r_sw_kohm = (r_m_sw - r_m) / 1k
let r_m_gm1 = r_m * gm1
let ugf_mhz = fu / 1meg
let doublet_cc1_mhz = 1 / (2 * pi * r1 * cc1) / 1meg
let doublet_cc2_mhz = 1 / (2 * pi * r2 * cc2) / 1meg
let doublet_cc1_over_fu = doublet_cc1_mhz / ugf_mhz
let doublet_cc2_over_fu = doublet_cc2_mhz / ugf_mhz
let r1_kohm = r1 / 1k
let r2_kohm = r2 / 1k
let cc1_pf = cc1 / 1p
let cc2_pf = cc2 / 1p
let gm1_us = gm1 / 1u
echo "r_m_kohm = $&r_m_kohm"
echo "r_sw_kohm = $&r_sw_kohm"
echo "r_m_gm1 = $&r_m_gm1"
echo "f = $&f"
echo "gm1_us = $&gm1_us"
echo "bound = $&bound"
echo "r1_kohm = $&r1_kohm"
echo "r2_kohm = $&r2_kohm"
echo "cc1_pf = $&cc1_pf"
echo "cc2_pf = $&cc2_pf"
echo "ugf_mhz = $&ugf_mhz"
echo "doublet_cc1_mhz = $&doublet_cc1_mhz"
echo "doublet_cc2_mhz = $&doublet_cc2_mhz"
echo "doublet_cc1_over_fu = $&doublet_cc1_over_fu"
echo "doublet_cc2_over_fu = $&doublet_cc2_over_fu"
rusage time
.endc
