isobleed review case: A0 rise setup at the interior data slews of the kit index, 4-bit stand-in for isb_dcmp4_ss_1, tt
* B0 = 1 and the other bits match at 0, so bit 0 mismatches until A0 rises and AN0 falls
* setup is the CLK rise 50% time less the A0 rise 50% time, and holds while DYN stays
* at or above 0.9 VDD through the evaluation
* slews (20-80): CLK 18.6 ps; A0 d19 = 18.6 ps and the interior index points d97 = 96.6 ps,
*   d174 = 174 ps, d329 = 329.4 ps
* figures (name = number):
*   setup_rise_dD_ps            setup at A0 slew D
*   dyn_min_rise_dD, z_max_rise_dD  A0 slew D at the setup found with d19
.lib cornerMOSlv.lib mos_tt
.include dcmp4_stand_in.inc
.temp 25

.param vdd=1.2 clkramp=31e-12 aramp=31e-12 setup=0
.param tclk={6e-9+clkramp/2}

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 6e-9 0 {6e-9+clkramp} {vdd})
VA0 a0 0 PWL(0 0 {tclk-setup-aramp/2} 0 {tclk-setup+aramp/2} {vdd})

XDUT a0 vss vss vss vdd vss vss vss clk z vdd vss dyn foot stk an0 bn0 midx0 midy0 dcmp4_stand_in
CL z 0 5f

.control
set num_threads=1
set dyn_limit = 1.08
set aramps = ( 31e-12 161e-12 290e-12 549e-12 )
set anames = ( d19 d97 d174 d329 )

set bracket = 1
foreach ai 1 2 3 4
  alterparam aramp = $aramps[$ai]
  foreach s -1.5e-9 3.5e-9
    alterparam setup = $s
    reset
    tran 5e-12 13e-9
    meas tran m_dyn min v(dyn) from=6e-9 to=13e-9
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
    meas tran m_dyn min v(dyn) from=6e-9 to=13e-9
    if m_dyn >= $dyn_limit
      set hi = $mid
    else
      set lo = $mid
    end
  end
  if $ai = 1
    set setup_fast = $hi
  end
  let m_ps = $hi * 1e12
  echo "setup_rise_$anames[$ai]_ps = $&m_ps"
end
echo "bracket_ok = $bracket"

foreach ai 1 2 3 4
  alterparam aramp = $aramps[$ai]
  alterparam setup = $setup_fast
  reset
  tran 5e-12 13e-9
  meas tran m_dyn min v(dyn) from=6e-9 to=13e-9
  meas tran m_z max v(z) from=6e-9 to=13e-9
  echo "dyn_min_rise_$anames[$ai] = $&m_dyn"
  echo "z_max_rise_$anames[$ai] = $&m_z"
end
.endc
.end
