isobleed review case: A0 fall setup with several inputs falling together, isb_dor8_ss_1 schematic, tt
* setup is the CLK rise 50% time less the input fall 50% time, and holds while DYN stays
* at or above 0.9 VDD through the evaluation, as in setup_slow_edge.sp
* edges at the kit's fastest index slew (18.6 ps 20-80); count inputs fall together,
* A0 first and the others from A1 up, the rest stay low
* figures (name = number):
*   setup_nN_ps                 setup with N inputs falling together
*   dyn_min_nN, z_max_nN        N inputs falling together at the one-input setup
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1.sp
.temp 25

.param vdd=1.2 clkramp=31e-12 aramp=31e-12 setup=0 count=1
.param tclk={6e-9+clkramp/2}
.param tafall={tclk-setup-aramp/2}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 6e-9 0 {6e-9+clkramp} {vdd})
VA0 a0 0 PWL(0 {vdd} {tafall} {vdd} {tafall+aramp} 0)
VA1 a1 0 PWL(0 {count > 1.5 ? vdd : 0} {tafall} {count > 1.5 ? vdd : 0} {tafall+aramp} 0)
VA2 a2 0 PWL(0 {count > 2.5 ? vdd : 0} {tafall} {count > 2.5 ? vdd : 0} {tafall+aramp} 0)
VA3 a3 0 PWL(0 {count > 3.5 ? vdd : 0} {tafall} {count > 3.5 ? vdd : 0} {tafall+aramp} 0)
VA4 a4 0 PWL(0 {count > 4.5 ? vdd : 0} {tafall} {count > 4.5 ? vdd : 0} {tafall+aramp} 0)
VA5 a5 0 PWL(0 {count > 5.5 ? vdd : 0} {tafall} {count > 5.5 ? vdd : 0} {tafall+aramp} 0)
VA6 a6 0 PWL(0 {count > 6.5 ? vdd : 0} {tafall} {count > 6.5 ? vdd : 0} {tafall+aramp} 0)
VA7 a7 0 PWL(0 {count > 7.5 ? vdd : 0} {tafall} {count > 7.5 ? vdd : 0} {tafall+aramp} 0)

XDUT a0 a1 a2 a3 a4 a5 a6 a7 clk z vdd vss isb_dor8_ss_1
CL z 0 5f

.control
set num_threads=1
set dyn_limit = 1.08
set counts = ( 1 2 8 )
set tags = ( n1 n2 n8 )
set setup_one = 0

set bracket = 1
foreach i 1 2 3
  alterparam count = $counts[$i]
  foreach s -1.5e-9 3.5e-9
    alterparam setup = $s
    reset
    tran 5e-12 13e-9
    meas tran m_dyn min v(xdut.dyn) from=6e-9 to=13e-9
    if (m_dyn >= $dyn_limit) & ($s < 0)
      set bracket = 0
    end
    if (m_dyn < $dyn_limit) & ($s > 0)
      set bracket = 0
    end
  end
  set lo = -1.5e-9
  set hi = 3.5e-9
  repeat 13
    let m_mid = ($lo + $hi)/2
    set mid = "$&m_mid"
    alterparam setup = $mid
    reset
    tran 5e-12 13e-9
    meas tran m_dyn min v(xdut.dyn) from=6e-9 to=13e-9
    if m_dyn >= $dyn_limit
      set hi = $mid
    else
      set lo = $mid
    end
  end
  if $i = 1
    set setup_one = $hi
  end
  let m_ps = $hi * 1e12
  echo "setup_$tags[$i]_ps = $&m_ps"
end
echo "bracket_ok = $bracket"

* every count held to the one-input setup
foreach i 1 2 3
  alterparam count = $counts[$i]
  alterparam setup = $setup_one
  reset
  tran 5e-12 13e-9
  meas tran m_dyn min v(xdut.dyn) from=6e-9 to=13e-9
  meas tran m_z max v(z) from=6e-9 to=13e-9
  echo "dyn_min_$tags[$i] = $&m_dyn"
  echo "z_max_$tags[$i] = $&m_z"
end
.endc
.end
