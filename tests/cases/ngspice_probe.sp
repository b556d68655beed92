probe netlist of isb_dor8_ss_1 in precharge, supply level from the include beside the deck
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1_nodes.sp
.include ngspice_probe.inc
.temp 25

vdd vdd 0 {supply}
vss vss 0 0
vclk clk 0 0
xdut vss vss vss vss vss vss vss vss clk z vdd vss dyn foot stk isb_dor8_ss_1_nodes

.control
set num_threads=1
op
let m_dyn = v(dyn)
echo "m_dyn = $&m_dyn"
echo "m_dyn = $&m_dyn"
echo "dyn_v = $&m_dyn"
let m_stk = v(stk)
echo "stk_v = $&m_stk"
let m_ok = v(dyn) gt 1.1
echo "precharge_ok = $&m_ok"
.endc
.end
