* buf_cell: plarvo_buf alone, its input a bench source standing for the ring's ph5 at the narrowest
* swing of the clamp levels over the corners and crossings (low 0.42 V, high 1.03 V; slow 300 ns edges,
* 500 kHz); loaded by the converter's sampler flip-flop. Prints restore_frac, the output's swing as a
* fraction of vdd (high level less low level, each read mid-plateau): the buffer must restore ph5 to the
* rails for the converter's kit cells.
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vvss vss 0 0
va a 0 pulse(0.42 1.03 1u 300n 300n 700n 2u)
*---- DUT ----------------------------------------------------------------------------------------
xb vdd vss a y plarvo_buf
xl 0 y 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1
*---- Control ------------------------------------------------------------------------------------
.control
tran 2n 6u
meas tran ylow find v(y) at=3.65u
meas tran yhigh find v(y) at=4.85u
let restore = (yhigh - ylow) / v(vdd)[0]
echo "restore_frac = $&restore"
.endc
.end
