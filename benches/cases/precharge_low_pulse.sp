isobleed case: shortest CLK low pulse after a discharging evaluation, isb_dor8_fl_1 schematic, tt
* figures (name = number):
*   clk_low_min_ps   shortest low pulse (50% to 50%) that ends with DYN >= 0.9 VDD and Z <= 0.1 VDD
*   clk_low_wrong_ps longest low pulse after which Z stays high through the next, matching evaluation
*   dyn_end_100ps, z_end_100ps, z_next_100ps  the same cycle with a 100 ps low pulse
*   clk_low_min_slow_ps  clk_low_min_ps with 0.5 ns (20-80) CLK edges around the low pulse
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_fl_1.sp
.temp 25

* CLK and A0 edges are the kit's fastest index slew (18.6 ps 20-80, 31 ps 0-100)
.param vdd=1.2 ramp=31e-12 clkramp=31e-12 tlow=500e-12
.param trise=1e-9 tfall=2e-9

VDD vdd 0 {vdd}
VSS vss 0 0
* a low pulse shorter than its ramp is a triangle that stops short of 0 V
.param vlow={vdd*max(0, (clkramp-tlow)/(2*clkramp))}
VCLK clk 0 PWL(0 0 {trise} 0 {trise+ramp} {vdd} {tfall} {vdd}
+ {tfall+min(clkramp, (clkramp+tlow)/2)} {vlow}
+ {tfall+max(tlow, (clkramp+tlow)/2)+1e-15} {vlow} {tfall+tlow+clkramp} {vdd})

* footless rule: A0 is low again before CLK falls
VA0 a0 0 PWL(0 0 1.2e-9 0 {1.2e-9+ramp} {vdd} 1.6e-9 {vdd} {1.6e-9+ramp} 0)

XDUT a0 vss vss vss vss vss vss vss clk z vdd vss isb_dor8_fl_1
CL z 0 5f

.control
set num_threads=1
* limits as plain numbers, because vdd names a node vector in every plot
set dyn_limit = 1.08
set z_limit = 0.12
set z_half = 0.6

* bracket ends
set bracket = 1
foreach low 1e-12 500e-12
  alterparam tlow = $low
  reset
  tran 1e-12 5e-9
  meas tran m_dyn find v(xdut.dyn) when v(clk)=0.6 rise=2
  meas tran m_z find v(z) when v(clk)=0.6 rise=2
  let m_pass = (m_dyn >= $dyn_limit) & (m_z <= $z_limit)
  if m_pass = 1
    if $low < 100e-12
      set bracket = 0
    end
  else
    if $low > 100e-12
      set bracket = 0
    end
  end
end
echo "bracket_ok = $bracket"

* shortest low pulse that ends the precharge with DYN and Z at their limits
set lo = 1e-12
set hi = 500e-12
repeat 11
  let m_mid = ($lo + $hi)/2
  set mid = "$&m_mid"
  alterparam tlow = $mid
  reset
  tran 1e-12 5e-9
  meas tran m_dyn find v(xdut.dyn) when v(clk)=0.6 rise=2
  meas tran m_z find v(z) when v(clk)=0.6 rise=2
  if (m_dyn >= $dyn_limit) & (m_z <= $z_limit)
    set hi = $mid
  else
    set lo = $mid
  end
end
let clk_low_min_ps = $hi * 1e12
echo "clk_low_min_ps = $&clk_low_min_ps"

* longest low pulse that still leaves Z high one ns into the next evaluation
set lo = 1e-12
set hi = 500e-12
repeat 11
  let m_mid = ($lo + $hi)/2
  set mid = "$&m_mid"
  alterparam tlow = $mid
  reset
  tran 1e-12 5e-9
  let m_at = 3e-9 + $mid
  meas tran m_next find v(z) at=$&m_at
  if m_next > $z_half
    set lo = $mid
  else
    set hi = $mid
  end
end
let clk_low_wrong_ps = $lo * 1e12
echo "clk_low_wrong_ps = $&clk_low_wrong_ps"

* a 100 ps low pulse
alterparam tlow = 100e-12
reset
tran 1e-12 5e-9
meas tran dyn_end_100ps find v(xdut.dyn) when v(clk)=0.6 rise=2
meas tran z_end_100ps find v(z) when v(clk)=0.6 rise=2
meas tran z_next_100ps find v(z) at=3.1e-9

* the same limit with slow CLK edges around the low pulse
alterparam clkramp = 833.3e-12
set lo = 1e-12
set hi = 1500e-12
repeat 11
  let m_mid = ($lo + $hi)/2
  set mid = "$&m_mid"
  alterparam tlow = $mid
  reset
  tran 1e-12 6e-9
  meas tran m_dyn find v(xdut.dyn) when v(clk)=0.6 rise=2
  meas tran m_z find v(z) when v(clk)=0.6 rise=2
  if (m_dyn >= $dyn_limit) & (m_z <= $z_limit)
    set hi = $mid
  else
    set lo = $mid
  end
end
let clk_low_min_slow_ps = $hi * 1e12
echo "clk_low_min_slow_ps = $&clk_low_min_slow_ps"
.endc
.end
