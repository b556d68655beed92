isobleed review case: critical charge on STK in hold-evaluate after a discharging cycle, isb_dor8_ss_1 schematic, tt
* history 0: CLK rises at 1 ns from a DC point with inputs low (as upset_stack_node.sp)
* history 1: a first evaluation discharges DYN through A0, 1 ns of precharge follows, and CLK
*   rises again at 3 ns with every input low
* the strike comes 2 ns after the last CLK rise, double-exponential, 5 ps rise and 50 ps fall
* upset: Z above VDD/2 between the strike and 3 ns after it
* figures (name = number):
*   stk_before_hH_v          STK just before the strike
*   qcrit_NODE_down_hH_fc    least charge pulling NODE down that upsets Z
.lib cornerMOSlv.lib mos_tt
.include isb_dor8_ss_1_nodes.sp
.temp 25

.param vdd=1.2 ramp=31e-12 history=0
.param tlast={history > 0.5 ? 3e-9 : 1e-9}
.param tstrike={tlast+2e-9}
.param qdyn=0 qstk=0

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1e-9 0 {1e-9+ramp} {vdd} 2e-9 {vdd} {2e-9+ramp} {vdd*(1-history)}
+ 3e-9 {vdd*(1-history)} {3e-9+ramp} {vdd})
VA0 a0 0 PWL(0 0 1.2e-9 0 {1.2e-9+ramp} {vdd*history} 1.6e-9 {vdd*history} {1.6e-9+ramp} 0)

XDUT a0 vss vss vss vss vss vss vss clk z vdd vss dyn foot stk isb_dor8_ss_1_nodes
CL z 0 5f

IDYN dyn 0 EXP(0 {qdyn/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
ISTK stk 0 EXP(0 {qstk/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)

.control
set num_threads=1
set z_half = 0.6
set bracket = 1
set params = ( qstk qdyn )
set nodes = ( stk dyn )

set histories = ( 0 1 )
set tags = ( h0 h1 )
foreach k 1 2
  set history = $histories[$k]
  alterparam history = $history
  alterparam qstk = 0
  alterparam qdyn = 0
  reset
  tran 2e-12 8e-9
  let m_before = 2.99e-9 + 2e-9 * $history
  meas tran m_stk find v(stk) at=$&m_before
  meas tran m_dyn find v(dyn) at=$&m_before
  meas tran m_z find v(z) at=$&m_before
  echo "stk_before_$tags[$k]_v = $&m_stk"
  if (m_dyn < 1.08) | (m_z > 0.12)
    set bracket = 0
  end
  let m_from = m_before + 0.01e-9
  let m_to = m_from + 3e-9
  set from = "$&m_from"
  set to = "$&m_to"

  foreach i 1 2
    set node = $params[$i]
    alterparam $node = 0.1e-15
    reset
    tran 2e-12 8e-9
    meas tran m_z max v(z) from=$from to=$to
    if m_z > $z_half
      set bracket = 0
    end
    alterparam $node = 1e-12
    reset
    tran 2e-12 8e-9
    meas tran m_z max v(z) from=$from to=$to
    if m_z <= $z_half
      set bracket = 0
    end

    set lo = 0.1e-15
    set hi = 1e-12
    repeat 14
      let m_mid = sqrt($lo * $hi)
      set mid = "$&m_mid"
      alterparam $node = $mid
      reset
      tran 2e-12 8e-9
      meas tran m_z max v(z) from=$from to=$to
      if m_z > $z_half
        set hi = $mid
      else
        set lo = $mid
      end
    end
    alterparam $node = 0
    let m_fc = $hi * 1e15
    echo "qcrit_$nodes[$i]_down_$tags[$k]_fc = $&m_fc"
  end
end
echo "bracket_ok = $bracket"
.endc
.end
