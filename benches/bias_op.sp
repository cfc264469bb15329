* bias_op: plarvo_bias alone at its operating point, fed I_ref = 5 uA by the user's sink. Prints the
* reference diode's source-gate voltage (it sets the tails' and I_0's gates, and with it their
* headroom) and the mirror's cascode gate vbc.
*---- Include ------------------------------------------------------------------------------------
.include fixture.spice
*---- Force --------------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vvss vss 0 0
xs vdd 0 iref iref_sink ival=5u
*---- DUT ----------------------------------------------------------------------------------------
xb vdd vss iref vbp vbc plarvo_bias
*---- Control ------------------------------------------------------------------------------------
.control
op
let vsg = v(vdd) - v(vbp)
let vbcv = v(vbc)
echo "vsg_ref_v = $&vsg"
echo "vbc_v = $&vbcv"
.endc
.end
