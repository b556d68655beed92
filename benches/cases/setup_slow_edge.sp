isobleed case: setup of A0 fall to CLK rise over the slew range, isb_dor8_ss_1 schematic, tt
* setup is the CLK rise 50% time less the A0 fall 50% time, and holds while DYN stays
* at or above 0.9 VDD through the evaluation
* slews (20-80): c19, d19 = 18.6 ps, d500 = 0.5 ns, c2507, d2507 = 2.5074 ns (the kit's index ends)
* figures (name = number):
*   setup_cC_dD_ps          setup at CLK slew C and A0 slew D
*   dyn_min_cC_dD, z_max_cC_dD  the same pair with A0 at the setup found at c19 and d19
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1.sp
.temp 25

* a 20-80 slew s is a 0-100 ramp of s/0.6
.param vdd=1.2 clkramp=31e-12 aramp=31e-12 setup=0
.param tclk={6e-9+clkramp/2}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 6e-9 0 {6e-9+clkramp} {vdd})
VA0 a0 0 PWL(0 {vdd} {tclk-setup-aramp/2} {vdd} {tclk-setup+aramp/2} 0)

XDUT a0 vss vss vss vss vss vss vss clk z vdd vss isb_dor8_ss_1
CL z 0 5f

.control
set num_threads=1
set dyn_limit = 1.08
set clkramps = ( 31e-12 4179e-12 )
set clknames = ( c19 c2507 )
set aramps = ( 31e-12 833.3e-12 4179e-12 )
set anames = ( d19 d500 d2507 )

* setup at each slew pair, bracket ends checked first
set bracket = 1
foreach ci 1 2
  foreach ai 1 2 3
    alterparam clkramp = $clkramps[$ci]
    alterparam aramp = $aramps[$ai]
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
    if ($ci = 1) & ($ai = 1)
      set setup_fast = $hi
    end
    let m_ps = $hi * 1e12
    echo "setup_$clknames[$ci]_$anames[$ai]_ps = $&m_ps"
  end
end
echo "bracket_ok = $bracket"

* every pair held to the setup found with both edges fast
foreach ci 1 2
  foreach ai 1 2 3
    alterparam clkramp = $clkramps[$ci]
    alterparam aramp = $aramps[$ai]
    alterparam setup = $setup_fast
    reset
    tran 5e-12 13e-9
    meas tran m_dyn min v(xdut.dyn) from=6e-9 to=13e-9
    meas tran m_z max v(z) from=6e-9 to=13e-9
    echo "dyn_min_$clknames[$ci]_$anames[$ai] = $&m_dyn"
    echo "z_max_$clknames[$ci]_$anames[$ai] = $&m_z"
  end
end
.endc
.end
