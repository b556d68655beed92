isobleed review case: CLK low pulse of a stack-scheme cell with inputs held high in precharge, isb_dor8_ss_1 schematic, tt
* the first evaluation discharges DYN through A0, then CLK is low for tlow (50% to 50%)
* modes: 0 = A0 falls before CLK falls (the plan's recipe), 1 = A0 stays high through the
*   low pulse and falls with its 50% point on the CLK rise, which is 45.5 ps inside the
*   A0 fall setup that setup_slow_edge.sp gives
* figures (name = number):
*   clk_low_min_MODE_ps  shortest low pulse that ends with DYN >= 0.9 VDD and Z <= 0.1 VDD
*   MODE_at_plan_dyn_rise, MODE_at_plan_z_rise  DYN and Z at the CLK rise with the mode 0 limit
*   MODE_at_plan_dyn_min, MODE_at_plan_z_max     least DYN and greatest Z in the next evaluation
*   MODE_at_plan_foot_rise                       FOOT at the same CLK rise
*   held_long_dyn_min, held_long_z_max           mode 1 with a 1 ns low pulse
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1_nodes.sp
.temp 25

* CLK and input edges at the kit's fastest index slew (18.6 ps 20-80, 31 ps 0-100)
.param vdd=1.2 ramp=31e-12 clkramp=31e-12 tlow=500e-12 mode=0
.param trise=1e-9 tfall=2e-9
.param tnext={tfall+tlow+clkramp/2}
.param tafall={mode > 0.5 ? tnext-ramp/2 : 1.6e-9}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 {trise} 0 {trise+clkramp} {vdd} {tfall} {vdd} {tfall+clkramp} 0
+ {tfall+tlow} 0 {tfall+tlow+clkramp} {vdd})
VA0 a0 0 PWL(0 0 1.2e-9 0 {1.2e-9+ramp} {vdd} {tafall} {vdd} {tafall+ramp} 0)

XDUT a0 vss vss vss vss vss vss vss clk z vdd vss dyn foot stk isb_dor8_ss_1_nodes
CL z 0 5f

.control
set num_threads=1
set dyn_limit = 1.08
set z_limit = 0.12

set names = ( plan held )
set modes = ( 0 1 )
set limit_plan = 0
foreach i 1 2
  alterparam mode = $modes[$i]

  * bracket ends: 40 ps must fail, 1.5 ns must pass
  set bracket = 1
  foreach low 40e-12 1500e-12
    alterparam tlow = $low
    reset
    tran 1e-12 5e-9
    meas tran m_dyn find v(dyn) when v(clk)=0.6 rise=2
    meas tran m_z find v(z) when v(clk)=0.6 rise=2
    let m_pass = (m_dyn >= $dyn_limit) & (m_z <= $z_limit)
    if (m_pass = 1) & ($low < 100e-12)
      set bracket = 0
    end
    if (m_pass = 0) & ($low > 100e-12)
      set bracket = 0
    end
  end
  echo "bracket_$names[$i]_ok = $bracket"

  set lo = 40e-12
  set hi = 1500e-12
  repeat 11
    let m_mid = ($lo + $hi)/2
    set mid = "$&m_mid"
    alterparam tlow = $mid
    reset
    tran 1e-12 5e-9
    meas tran m_dyn find v(dyn) when v(clk)=0.6 rise=2
    meas tran m_z find v(z) when v(clk)=0.6 rise=2
    if (m_dyn >= $dyn_limit) & (m_z <= $z_limit)
      set hi = $mid
    else
      set lo = $mid
    end
  end
  if $i = 1
    set limit_plan = $hi
  end
  let m_ps = $hi * 1e12
  echo "clk_low_min_$names[$i]_ps = $&m_ps"

  * the same mode held to the limit that the plan's recipe gives
  alterparam tlow = $limit_plan
  reset
  tran 1e-12 5e-9
  let m_rise = 2e-9 + $limit_plan + 15.5e-12
  let m_end = m_rise + 1e-9
  meas tran m_dyn_rise find v(dyn) when v(clk)=0.6 rise=2
  meas tran m_z_rise find v(z) when v(clk)=0.6 rise=2
  meas tran m_foot_rise find v(foot) when v(clk)=0.6 rise=2
  meas tran m_dyn_min min v(dyn) from=$&m_rise to=$&m_end
  meas tran m_z_max max v(z) from=$&m_rise to=$&m_end
  echo "$names[$i]_at_plan_dyn_rise = $&m_dyn_rise"
  echo "$names[$i]_at_plan_z_rise = $&m_z_rise"
  echo "$names[$i]_at_plan_foot_rise = $&m_foot_rise"
  echo "$names[$i]_at_plan_dyn_min = $&m_dyn_min"
  echo "$names[$i]_at_plan_z_max = $&m_z_max"
end

* control: the same input with a long precharge meets the setup
alterparam mode = 1
alterparam tlow = 1e-9
reset
tran 1e-12 5e-9
meas tran held_long_dyn_min min v(dyn) from=3.0155e-9 to=4.0155e-9
meas tran held_long_z_max max v(z) from=3.0155e-9 to=4.0155e-9
.endc
.end
