isobleed case: critical charge on STK against DYN and FOOT in hold-evaluate, isb_dor8_ss_1 schematic, tt
* double-exponential current, 5 ps rise and 50 ps fall, so a charge q needs a peak of q/45e-12
* upset: Z above VDD/2 between the strike and the end of evaluation
* figures (name = number):
*   stk_before_v              STK just before the strike
*   qcrit_NODE_down_fc        least charge pulling NODE down that upsets Z
*   stk_up_at_qmax_z_max      peak Z with 1 pC pulling STK up
*   stk_up_at_qmax_stk_max    peak STK in the same run
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1_nodes.sp
.temp 25

.param vdd=1.2 ramp=31e-12 tstrike=3e-9
.param qdyn=0 qfoot=0 qstk=0 qstkup=0

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1e-9 0 {1e-9+ramp} {vdd})

XDUT vss vss vss vss vss vss vss vss clk z vdd vss dyn foot stk isb_dor8_ss_1_nodes
CL z 0 5f

* a source from node to ground draws charge out of the node
IDYN dyn 0 EXP(0 {qdyn/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
IFOOT foot 0 EXP(0 {qfoot/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
ISTK stk 0 EXP(0 {qstk/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
ISTKUP 0 stk EXP(0 {qstkup/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)

.control
set num_threads=1
set z_half = 0.6
set bracket = 1

tran 2e-12 6e-9
meas tran stk_before_v find v(stk) at=2.99e-9
meas tran m_dyn find v(dyn) at=2.99e-9
meas tran m_z find v(z) at=2.99e-9
if (m_dyn < 1.08) | (m_z > 0.12)
  set bracket = 0
end

set params = ( qdyn qfoot qstk )
set nodes = ( dyn foot stk )
foreach i 1 2 3
  set node = $params[$i]
  * smallest charge must not upset, the largest must
  alterparam $node = 0.1e-15
  reset
  tran 2e-12 6e-9
  meas tran m_z max v(z) from=3e-9 to=6e-9
  if m_z > $z_half
    set bracket = 0
  end
  alterparam $node = 1e-12
  reset
  tran 2e-12 6e-9
  meas tran m_z max v(z) from=3e-9 to=6e-9
  if m_z <= $z_half
    set bracket = 0
  end

  * bisection on a log scale
  set lo = 0.1e-15
  set hi = 1e-12
  repeat 16
    let m_mid = sqrt($lo * $hi)
    set mid = "$&m_mid"
    alterparam $node = $mid
    reset
    tran 2e-12 6e-9
    meas tran m_z max v(z) from=3e-9 to=6e-9
    if m_z > $z_half
      set hi = $mid
    else
      set lo = $mid
    end
  end
  alterparam $node = 0
  let m_fc = $hi * 1e15
  echo "qcrit_$nodes[$i]_down_fc = $&m_fc"
end
echo "bracket_ok = $bracket"

alterparam qstkup = 1e-12
reset
tran 2e-12 6e-9
meas tran stk_up_at_qmax_z_max max v(z) from=3e-9 to=6e-9
meas tran stk_up_at_qmax_stk_max max v(stk) from=3e-9 to=6e-9
.endc
.end
