* loop_op.sp  operating point of the loop bench
* ==============================================================================
* loop_op.sp    Operating point of the loop bench, data state 1
* ==============================================================================
* benches/study.tcl writes the deck around this file and benches/loop_load.sp.

.nodeset v(xdut.vcms)={vref_v}

.control
op
let op_vcm  = (v(outp) + v(outn)) / 2
let op_ptop = v(xdut.ptop)
let op_nbot = v(xdut.nbot)
print op_vcm op_ptop op_nbot
.endc
