isobleed case: critical charge on the internal nodes of a compare partition, 4-bit stand-in for isb_dcmp4_ss_1, tt
* hold-evaluate in a match state (CLK high, A = B on every bit, DYN held by the keeper)
* double-exponential current, 5 ps rise and 50 ps fall, so a charge q needs a peak of q/45e-12
* upset: Z above VDD/2 between the strike and the end of evaluation
* figures (name = number):
*   qcrit_NODE_DIR_sS_fc  least charge on NODE (up or down) in state A = B = S that upsets Z,
*                         1000 with NODE_DIR_sS_above_qmax = 1 when 1 pC does not
*   names ending in _w2p5 are the same with every leg device 2.5 um wide
.lib cornerMOSlv.lib mos_tt
.include dcmp4_stand_in.inc
.temp 25

.param vdd=1.2 ramp=31e-12 tstrike=3e-9 state=1
.param qdyn=0 qfoot=0 qstk=0 qan0=0 qmidx0=0 qmidy0=0

VDD vdd 0 {vdd}
VSS vss 0 0
VCLK clk 0 PWL(0 0 1e-9 0 {1e-9+ramp} {vdd})
VIN in 0 {vdd*state}

XDUT in in in in in in in in clk z vdd vss dyn foot stk an0 bn0 midx0 midy0 dcmp4_stand_in
CL z 0 5f

* AN0 is struck upward (p+ drain of MCA0P), the other nets downward (n+)
IDYN dyn 0 EXP(0 {qdyn/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
IFOOT foot 0 EXP(0 {qfoot/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
ISTK stk 0 EXP(0 {qstk/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
IAN0 0 an0 EXP(0 {qan0/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
IMIDX0 midx0 0 EXP(0 {qmidx0/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)
IMIDY0 midy0 0 EXP(0 {qmidy0/45e-12} {tstrike} 5e-12 {tstrike} 50e-12)

.control
set num_threads=1
set z_half = 0.6
set bracket = 1

set params = ( qan0 qmidx0 qmidy0 qdyn qstk qfoot qmidy0 qan0 qdyn )
set names = ( an0_up_s1 midx0_down_s1 midy0_down_s1 dyn_down_s1 stk_down_s1 foot_down_s1 midy0_down_s0 an0_up_s1_w2p5 dyn_down_s1_w2p5 )
set states = ( 1 1 1 1 1 1 0 1 1 )
set wlegs = ( 0.5u 0.5u 0.5u 0.5u 0.5u 0.5u 0.5u 2.5u 2.5u )
foreach i 1 2 3 4 5 6 7 8 9
  set node = $params[$i]
  alterparam state = $states[$i]
  alterparam wleg = $wlegs[$i]

  alterparam $node = 0
  reset
  tran 5e-12 5e-9
  meas tran m_dyn find v(dyn) at=2.99e-9
  meas tran m_z find v(z) at=2.99e-9
  if (m_dyn < 1.08) | (m_z > 0.12)
    set bracket = 0
  end

  alterparam $node = 0.1e-15
  reset
  tran 5e-12 5e-9
  meas tran m_z max v(z) from=3e-9 to=5e-9
  if m_z > $z_half
    set bracket = 0
  end

  alterparam $node = 1e-12
  reset
  tran 5e-12 5e-9
  meas tran m_z max v(z) from=3e-9 to=5e-9
  if m_z <= $z_half
    echo "qcrit_$names[$i]_fc = 1000"
    echo "$names[$i]_above_qmax = 1"
  else
    set lo = 0.1e-15
    set hi = 1e-12
    repeat 12
      let m_mid = sqrt($lo * $hi)
      set mid = "$&m_mid"
      alterparam $node = $mid
      reset
      tran 5e-12 5e-9
      meas tran m_z max v(z) from=3e-9 to=5e-9
      if m_z > $z_half
        set hi = $mid
      else
        set lo = $mid
      end
    end
    let m_fc = $hi * 1e15
    echo "qcrit_$names[$i]_fc = $&m_fc"
  end
  alterparam $node = 0
end
echo "bracket_ok = $bracket"
.endc
.end
