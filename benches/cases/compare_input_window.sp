isobleed case: compare inputs that change while CLK is high, 4-bit stand-in for isb_dcmp4_ss_1, tt
* every run starts and ends in a match (A = B), so Z must be low when CLK falls
* figures (name = number), for each scenario S:
*   z_end_S    Z 50 ps before CLK falls
*   dyn_min_S  least DYN while CLK is high
* scenarios: low (all bits, A rises 0.5 ns into precharge, B 50 ps later),
*   all_skew50 (all bits, A 150 ps after CLK rises, B 50 ps after A), all_skew0,
*   bit0_skew50 (bit 0 only), bit0_skewm50 (bit 0 only, B 50 ps ahead of A),
*   bit0_skew0; skew_wrong_ps is the least skew, 0 to 50 ps, at which all four bits
*   changing together leave Z high
.lib cornerMOSlv.lib mos_tt
.include dcmp4_stand_in.inc
.temp 25

* edges at the kit's fastest index slew (18.6 ps 20-80, 31 ps 0-100), CLK high 1 ns to 3 ns
.param vdd=1.2 ramp=31e-12 ta=1.165e-9 skew=50e-12 others=1

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1e-9 0 {1e-9+ramp} {vdd} 3e-9 {vdd} {3e-9+ramp} 0)
VA0 a0 0 PWL(0 0 {ta} 0 {ta+ramp} {vdd})
VB0 b0 0 PWL(0 0 {ta+skew} 0 {ta+skew+ramp} {vdd})
VA1 a1 0 PWL(0 0 {ta} 0 {ta+ramp} {vdd*others})
VB1 b1 0 PWL(0 0 {ta+skew} 0 {ta+skew+ramp} {vdd*others})

XDUT a0 a1 a1 a1 b0 b1 b1 b1 clk z vdd vss dyn foot stk an0 bn0 midx0 midy0 dcmp4_stand_in
CL z 0 5f

.control
set num_threads=1
set z_half = 0.6

* ta values put the 50% point of A 150 ps after the 50% point of CLK
set names = ( low all_skew50 all_skew0 bit0_skew50 bit0_skewm50 bit0_skew0 )
set tas = ( 0.5e-9 1.15e-9 1.15e-9 1.15e-9 1.15e-9 1.15e-9 )
set skews = ( 50e-12 50e-12 0 50e-12 -50e-12 0 )
set otherss = ( 1 1 1 0 0 0 )
foreach i 1 2 3 4 5 6
  alterparam ta = $tas[$i]
  alterparam skew = $skews[$i]
  alterparam others = $otherss[$i]
  reset
  tran 2e-12 3.5e-9
  meas tran m_z find v(z) at=2.95e-9
  meas tran m_dyn min v(dyn) from=1e-9 to=2.95e-9
  echo "z_end_$names[$i] = $&m_z"
  echo "dyn_min_$names[$i] = $&m_dyn"
end

* least skew at which four changing bits leave Z high
alterparam ta = 1.15e-9
alterparam others = 1
set lo = 0
set hi = 50e-12
set bracket = 1
alterparam skew = 50e-12
reset
tran 2e-12 3.5e-9
meas tran m_z find v(z) at=2.95e-9
if m_z <= $z_half
  set bracket = 0
end
echo "bracket_ok = $bracket"
alterparam skew = 0
reset
tran 2e-12 3.5e-9
meas tran m_z find v(z) at=2.95e-9
if m_z > $z_half
  set hi = 0
end
if $hi > 0
  repeat 10
    let m_mid = ($lo + $hi)/2
    set mid = "$&m_mid"
    alterparam skew = $mid
    reset
    tran 2e-12 3.5e-9
    meas tran m_z find v(z) at=2.95e-9
    if m_z > $z_half
      set hi = $mid
    else
      set lo = $mid
    end
  end
end
let skew_wrong_ps = $hi * 1e12
echo "skew_wrong_ps = $&skew_wrong_ps"
.endc
.end
