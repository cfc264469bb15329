* core_cell: the drawn core alone, extracted whole (its five cells and the wires between them), at zero
* input: inp and inn at 0.5 V common mode through the electrodes of both leads (the fixture's
* diff_input), the low range, I_ref = 5 uA from the fixture's sink; en held low for the operating point
* (stage 1's NAND output high, a stated start) and raised at 2 us through the user's drive. Prints
* f0_khz, the frequency of vco over four periods from its third rising edge on, crossings at vdd/2.
* vco is loaded by a kit dfxtp_1 as the converter's sampler.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vddr vddr 0 {vdd}
vvss vss 0 0
xiref vdd vss iref iref_sink ival=5u
ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
xen ens en vdd 0 drive
vrng rngs 0 0
xrng rngs rngp vdd 0 drive
vd vdiff 0 0
xin vdiff inp inn diff_input
*---- DUT ----------------------------------------------------------------------------------------
xc vdd vddr vss inp inn rngp en iref vco plarvo_core
xl 0 vco vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
*---- Control ------------------------------------------------------------------------------------
.csparam vmid={vdd/2}
.save v(vco)
.control
tran 5n 24u 0 5n
meas tran tp_core trig v(vco) val=$&vmid rise=3 targ v(vco) val=$&vmid rise=7
let f0 = 4 / tp_core / 1000
echo "f0_khz = $&f0"
.endc
.end
