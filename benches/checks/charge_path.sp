domino or8 device charge drawn through each net along a straight path between two sets of levels
* run by python3 -m isobleed.crosscheck energy|capacitance CELL, which writes corner.spice
* (the signoff header), devices.spice (the extracted netlist without its capacitors, under
* the wrapper dut) and point.spice (start and end level of each net)
* every net is held by a source whose ac amplitude is its swing, so -imag(i)/omega of a
* source is the charge it delivers per unit of path. The device charges depend on the
* levels alone, so their integral along the straight path is the charge of the transition,
* whatever route the transient took.
.include corner.spice
.include devices.spice
.include point.spice

.param index=0
.param path={index/8}

xdut a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss dut
vvdd vdd 0 dc {vdd} ac 0
vvss vss 0 dc 0 ac 0
vclk clk 0 dc {start_clk+path*(end_clk-start_clk)} ac {end_clk-start_clk}
va0 a0 0 dc {start_a0+path*(end_a0-start_a0)} ac {end_a0-start_a0}
vrest rest 0 dc {start_rest+path*(end_rest-start_rest)} ac {end_rest-start_rest}
va1 a1 rest 0
va2 a2 rest 0
va3 a3 rest 0
va4 a4 rest 0
va5 a5 rest 0
va6 a6 rest 0
va7 a7 rest 0
vz z 0 dc {start_z+path*(end_z-start_z)} ac {end_z-start_z}

* a net that the cell lacks is a lone node on its source and draws nothing
vdyn xdut.xcell.dyn 0 dc {start_dyn+path*(end_dyn-start_dyn)} ac {end_dyn-start_dyn}
vfoot xdut.xcell.foot 0 dc {start_foot+path*(end_foot-start_foot)} ac {end_foot-start_foot}
vstk xdut.xcell.stk 0 dc {start_stk+path*(end_stk-start_stk)} ac {end_stk-start_stk}

.control
let omega = 2*pi*1e6
foreach index 0 1 2 3 4 5 6 7 8
  alterparam index=$index
  reset
  ac lin 1 1e6 1e6
  foreach net vdd vss clk a0 rest z dyn foot stk
    let path_$net = -imag(i(v$net))/omega
    print path_$net
  end
end
.endc

.end
