* ring_fit: the ring VCO alone, f(I_c) over I_c = 4.5 uA x (1 + x), x from -0.2 to +0.2 in nine runs;
* prints, for each run k, f_k (Hz, from 5 periods of ph5 at 0.7 V, inside its swing at every corner),
* victl_k (V(ictl), V), iring_k and ibuf_k
* (the ring's and the buffer's average supply currents while running, A); the post (scripts/fit.tcl
* -amp 0.2) fits f(x) and prints sdr_ring_db. The ring is loaded as in the core: plarvo_buf on ph5 with
* the core's wire loads, and a kit dfxtp_1 on the buffer output as the converter's sampler. The control
* current comes from an ideal bench source (bench only) on its own supply, so the ring's supply
* current is its own.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Parameters ---------------------------------------------------------------------------------
.param ic0=4.5u
*---- Force: ring and buffer supplies, control current (DC: en = 0 holds a defined state), en at 6 us --
vring vdd 0 {vdd}
vbuf vddb 0 {vdd}
vddl vddl 0 {vdd}
vdi vdi 0 {vdd}
iic vdi ictl dc {ic0}
ven ens 0 pwl(0 0 6u 0 6.002u {vdd})
xen ens en vddl 0 drive
*---- DUT: the ring, its buffer and the sampler flip-flop ---------------------------------------------
xr vdd 0 ictl en ph1 ph2 ph3 ph4 ph5 plarvo_ring
xb vddb 0 ph5 vco plarvo_buf
cw_ictl ictl 0 30f
cw_ph5 ph5 0 5f
cw_vco vco 0 15f
xl 0 vco 0 0 vddl vddl q sky130_fd_sc_hd__dfxtp_1
*---- Save ---------------------------------------------------------------------------------------
.save v(ph5) v(ictl) i(vring) i(vbuf)
.options reltol=1e-4
*---- Control: nine runs, 10 us (4 us after en), then 22 us measured -------------------------------------
.control
set wr_singlescale
set wr_vecnames
alter iic dc = 3.6000e-06
tran 5n 32u 0 5n
meas tran tp_0 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_0 avg v(ictl) from=10u to=32u
meas tran ir_0 avg i(vring) from=10u to=32u
meas tran ib_0 avg i(vbuf) from=10u to=32u
let f_0 = 5 / tp_0
let iring_0 = -ir_0
let ibuf_0 = -ib_0
print f_0 victl_0 iring_0 ibuf_0
wrdata rf0.dat v(ph5)
alter iic dc = 3.8250e-06
tran 5n 32u 0 5n
meas tran tp_1 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_1 avg v(ictl) from=10u to=32u
meas tran ir_1 avg i(vring) from=10u to=32u
meas tran ib_1 avg i(vbuf) from=10u to=32u
let f_1 = 5 / tp_1
let iring_1 = -ir_1
let ibuf_1 = -ib_1
print f_1 victl_1 iring_1 ibuf_1
wrdata rf1.dat v(ph5)
alter iic dc = 4.0500e-06
tran 5n 32u 0 5n
meas tran tp_2 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_2 avg v(ictl) from=10u to=32u
meas tran ir_2 avg i(vring) from=10u to=32u
meas tran ib_2 avg i(vbuf) from=10u to=32u
let f_2 = 5 / tp_2
let iring_2 = -ir_2
let ibuf_2 = -ib_2
print f_2 victl_2 iring_2 ibuf_2
wrdata rf2.dat v(ph5)
alter iic dc = 4.2750e-06
tran 5n 32u 0 5n
meas tran tp_3 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_3 avg v(ictl) from=10u to=32u
meas tran ir_3 avg i(vring) from=10u to=32u
meas tran ib_3 avg i(vbuf) from=10u to=32u
let f_3 = 5 / tp_3
let iring_3 = -ir_3
let ibuf_3 = -ib_3
print f_3 victl_3 iring_3 ibuf_3
wrdata rf3.dat v(ph5)
alter iic dc = 4.5000e-06
tran 5n 32u 0 5n
meas tran tp_4 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_4 avg v(ictl) from=10u to=32u
meas tran ir_4 avg i(vring) from=10u to=32u
meas tran ib_4 avg i(vbuf) from=10u to=32u
let f_4 = 5 / tp_4
let iring_4 = -ir_4
let ibuf_4 = -ib_4
print f_4 victl_4 iring_4 ibuf_4
wrdata rf4.dat v(ph5)
alter iic dc = 4.7250e-06
tran 5n 32u 0 5n
meas tran tp_5 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_5 avg v(ictl) from=10u to=32u
meas tran ir_5 avg i(vring) from=10u to=32u
meas tran ib_5 avg i(vbuf) from=10u to=32u
let f_5 = 5 / tp_5
let iring_5 = -ir_5
let ibuf_5 = -ib_5
print f_5 victl_5 iring_5 ibuf_5
wrdata rf5.dat v(ph5)
alter iic dc = 4.9500e-06
tran 5n 32u 0 5n
meas tran tp_6 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_6 avg v(ictl) from=10u to=32u
meas tran ir_6 avg i(vring) from=10u to=32u
meas tran ib_6 avg i(vbuf) from=10u to=32u
let f_6 = 5 / tp_6
let iring_6 = -ir_6
let ibuf_6 = -ib_6
print f_6 victl_6 iring_6 ibuf_6
wrdata rf6.dat v(ph5)
alter iic dc = 5.1750e-06
tran 5n 32u 0 5n
meas tran tp_7 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_7 avg v(ictl) from=10u to=32u
meas tran ir_7 avg i(vring) from=10u to=32u
meas tran ib_7 avg i(vbuf) from=10u to=32u
let f_7 = 5 / tp_7
let iring_7 = -ir_7
let ibuf_7 = -ib_7
print f_7 victl_7 iring_7 ibuf_7
wrdata rf7.dat v(ph5)
alter iic dc = 5.4000e-06
tran 5n 32u 0 5n
meas tran tp_8 trig v(ph5) val=0.7 rise=1 targ v(ph5) val=0.7 rise=6 from=10u
meas tran victl_8 avg v(ictl) from=10u to=32u
meas tran ir_8 avg i(vring) from=10u to=32u
meas tran ib_8 avg i(vbuf) from=10u to=32u
let f_8 = 5 / tp_8
let iring_8 = -ir_8
let ibuf_8 = -ib_8
print f_8 victl_8 iring_8 ibuf_8
wrdata rf8.dat v(ph5)
.endc
.end
