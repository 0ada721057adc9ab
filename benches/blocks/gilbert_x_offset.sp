gilbert x-referred offset, one mismatch sample a run
* G2 at the top level's levels at Idc = 2 uA: x near 0.1 V common mode, the quad
* port at VCMY = 11/18 VDD, the outputs held 0.4 V below VDD
* behind the x-port modulator this offset adds to x in one CHOP phase and
* subtracts in the other, so the divider loop's gain is K*(x + x_os) and K*(x - x_os)
VDD vdd 0 {vdd}
IB ib 0 2.5u
VXP xp 0 0.1
VXN xn 0 0.1
VQP qp 0 {11*vdd/18}
VQN qn 0 {11*vdd/18}
VOP outp 0 {vdd-0.4}
VON outn 0 {vdd-0.4}
Xdut vdd 0 xp xn qp qn outp outn ib gilbert

.control
set num_threads=1
* product with q = +-20 mV at x = 0 and at x = 6 mV, the x of Idc = 2 uA;
* scalars live in shell variables because every op opens a new plot
op
let tmp = v(qp)
set vcm = "$&tmp"
set p0 = 0
set p6 = 0
foreach sq 1 -1
  alter vqp dc = $vcm + $sq*0.01
  alter vqn dc = $vcm - $sq*0.01
  alter vxp dc = 0.1
  alter vxn dc = 0.1
  op
  let tmp = $p0 + $sq*(i(vop) - i(von))
  set p0 = "$&tmp"
  alter vxp dc = 0.103
  alter vxn dc = 0.097
  op
  let tmp = $p6 + $sq*(i(vop) - i(von))
  set p6 = "$&tmp"
end
* x_os in mV: the x that gives the product seen at x = 0; a product that does not
* follow x leaves no figure, so the run fails
let gain = abs($p6 - $p0)
if gain < 1e-15
  echo "error: the product does not follow x"
else
  let tmp = 6*$p0/($p6 - $p0)
  echo "x_offset_mv = $&tmp"
  let tmp = abs(tmp)/6
  echo "offset_per_x = $&tmp"
end
.endc
.end
