* aldref-selfcal VBIC small-signal values after a transient operating point

* ============================================================================
* vbic_optran.sp    One npn13G2 biased as in the start-up sense
* ============================================================================
* Base and collector are held at the start-up sense HBT's ss_cold voltages.
* The same .ac runs once after a Newton operating point and once after a
* transient one, and the base conductance and collector current are printed.

.param vdd = 1.2

vbase  base  0  dc 0.61858
vcoll  coll  0  dc 0.6133  ac 1
xq     coll  base  0  0  npn13G2  Nx=8  selft=0

.control
* ---------------------------------------------------------------- Newton operating point
ac lin 1 0.1 0.1
let gpi_op_ns      = 1e9 * @q.xq.qnpn13g2[gpi]
let gmu_op_ns      = 1e9 * @q.xq.qnpn13g2[gmu]
let go_ac_op_ns    = -1e9 * real(i(vcoll))
set gpi_op   = "$&gpi_op_ns"
set gmu_op   = "$&gmu_op_ns"
set go_ac_op = "$&go_ac_op_ns"

* ---------------------------------------------------------------- transient operating point
optran 0 0 0 10n 50u 10u
ac lin 1 0.1 0.1
let gpi_optran_ns   = 1e9 * @q.xq.qnpn13g2[gpi]
let gmu_optran_ns   = 1e9 * @q.xq.qnpn13g2[gmu]
let go_ac_optran_ns = -1e9 * real(i(vcoll))

let gpi_op_ns   = $gpi_op
let gmu_op_ns   = $gmu_op
let go_ac_op_ns = $go_ac_op
print gpi_op_ns gmu_op_ns go_ac_op_ns gpi_optran_ns gmu_optran_ns go_ac_optran_ns
.endc

.end
