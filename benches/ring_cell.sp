* ring_cell: the ring VCO alone at the zero-input control current I_c = 4.5 uA (the centre current I_0
* plus the mirror's share, benches/ring_fit.sp's centre), from an ideal bench source on its own supply
* standing for the transconductor and the mirror; en held low (stage 1's NAND output high, a stated
* start) and raised at 2 us through the user's drive. Prints f0_khz, the frequency of ph5 over four
* periods from 6 us on, crossings at 0.7 V (inside the phases' clamp-level swing at every corner).
* The ring is loaded as in the core: plarvo_buf on ph5 with the core's wire loads (cw_*, as in
* spice/plarvo_core.spice), and a kit dfxtp_1 on the buffer's output as the converter's sampler.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vvss vss 0 0
vdi vdi 0 {vdd}
iic vdi ictl dc 4.5u
ven ens 0 pwl(0 0 2u 0 2.002u {vdd})
xen ens en vdd 0 drive
*---- DUT ----------------------------------------------------------------------------------------
xr vdd vss ictl en ph1 ph2 ph3 ph4 ph5 plarvo_ring
xb vdd vss ph5 vco plarvo_buf
cw_ictl ictl vss 30f
cw_ph5 ph5 vss 5f
cw_vco vco vss 15f
xl 0 vco vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1
*---- Control ------------------------------------------------------------------------------------
.save v(ph5)
.control
tran 5n 26u 0 5n
meas tran tp_ring trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=5 from=6u
let f0 = 4 / tp_ring / 1000
echo "f0_khz = $&f0"
.endc
.end
