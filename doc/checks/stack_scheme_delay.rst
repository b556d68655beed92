Stack-scheme delays by hand
===========================

The page Stack-scheme clocked bleeder (section Phases in simulation) gives a
CLK to Z rise of 170 ps with A0 alone high and a CLK to Z fall of 153 ps for
isb_dor8_ss_1, from the
schematic run of ``benches/stack_scheme.sp`` at tt (mos_tt, 1.2 V, 25 C) with
5 fF on Z and 50 ps CLK edges. Signoff does not re-simulate these figures, so
they are compared here with a hand calculation built from device currents and
node capacitances of separate small runs. The hand figures are 156 ps and
147 ps, within 10% of the simulation, and the testbench measures the intended
edges.

Measurement in the testbench
----------------------------

Both delays are taken from the CLK crossing of VDD/2 to the Z crossing of
VDD/2, each searched from the start of the CLK edge. The inputs change 100 ps
after each falling CLK edge starts, so A0 is high from 2.1 ns and A1 to A7
are low from 3.15 ns.

=====  ===================================  ======================  =====================================
delay  trigger                              target                  state as the CLK edge starts
=====  ===================================  ======================  =====================================
rise   CLK rising at 3.525 ns (cycle 3)     Z rising after 3.5 ns   DYN 1.20 V, FOOT 0.68 V, Z 0 V,
                                                                    A0 alone high
fall   CLK falling at 4.025 ns (cycle 4)    Z falling after 4.0 ns  DYN 0 V, FOOT 0 V, Z 1.20 V,
                                                                    A0 high until 4.1 ns
=====  ===================================  ======================  =====================================

So the rise is the evaluation of cycle 3 with exactly one leg on, and FOOT
starts charged, because A0 was high through the precharge and FOOT was
charged through its leg. The fall is the precharge that follows, with the
leg still on for the first 75 ps after the CLK 50% point. The start levels
are from ``benches/checks/stack_scheme_stages.sp``, which repeats cycles 0
to 4 of the testbench and reproduces its two delays (169.8 ps and 152.9 ps).

Device figures
--------------

The figures below are from
``python3 -m isobleed.ngspice benches/checks/stack_scheme_devices.sp isb_dor8_ss_1 tt``.
That deck places single devices with the sizes of the record, and for the
capacitances it rebuilds the devices on each node with the neighbouring nodes
held at their levels during the transition. Each capacitance is the mean of
1 GHz AC runs with the node biased from 0 to 1.2 V in 0.1 V steps, and it
includes the junction, overlap and gate capacitance of every device on the
node.

The PMOS threshold, biased as the note biases the NMOS one, is 0.42 V, as is
the NMOS threshold of the note. The on-currents have gate and drain 1.2 V
from the source.

===================================================  ======================
figure                                               value
===================================================  ======================
on-current, 0.5/0.13 um sg13_lv_nmos (leg, MIN)      192 uA
on-current, 0.6/0.13 um sg13_lv_nmos (M1)            232 uA
on-current, 1.0/0.13 um sg13_lv_pmos (MIP)           212 uA
on-current, 0.5/0.13 um sg13_lv_pmos (MPRE)          106 uA
on-current, 0.3/0.13 um sg13_lv_pmos (MK)            64 uA
M1 current, FOOT at 0.70, 0.40 and 0.15 V            209.0, 178.6, 102.3 uA
FOOT between leg and M1, DYN at 1.2 V                0.17 V
keeper current, Z at 0.6 V and DYN at 0.2 V          3.8 uA
DYN capacitance in evaluation (CLK high, Z low)      7.37 fF
DYN capacitance in precharge (CLK low, Z high)       7.48 fF
FOOT capacitance                                     5.29 fF
Z capacitance, 5 fF load included                    6.71 fF
===================================================  ======================

The currents that depend on the DYN level are in the next table. The stack is
one leg over M1 with both gates at VDD. The keeper has Z at 0 V. The
inverter currents are into Z with Z held at 0.3 V, and out of Z with Z held at
0.9 V.

========  ==========  ===========  ========  ===============  =================
DYN (V)   stack (uA)  keeper (uA)  MPRE      inverter into Z  inverter out of Z
                                   (uA)      (uA)             (uA)
========  ==========  ===========  ========  ===============  =================
0.0                                106.2     197.2
0.1                                          156.5
0.2       60.0                               118.2
0.3       77.9        60.6         99.3      83.7
0.4                                          54.2
0.5                                          29.6
0.6       99.7        54.2         87.9      8.2              0.9
0.7                                          -11.8            19.6
0.8                                73.4                       43.1
0.9       106.8       38.8                                    71.4
1.0                                46.0                       104.8
1.1                                25.4                       141.9
1.2       111.2       0.0                                     181.2
========  ==========  ===========  ========  ===============  =================

Each time below is C × ΔV / I, with I the mean of the currents at the two
ends of a step, and fF × V / uA gives ns.

CLK to Z rise
-------------

As the edge starts, DYN is at VDD, and FOOT is taken at VDD - Vth = 0.78 V,
the level that section 3 of the paper gives. The run has FOOT at 0.68 V after
the 0.5 ns precharge, and FOOT settles at 1.02 V after a long one. The delay
has three parts.

#. M1 pulls FOOT down to the 0.17 V at which the leg and M1 share one
   current, which removes 5.29 fF × 0.61 V = 3.23 fC. M1 conducts from
   CLK = 0.42 V, 7.5 ps before the CLK 50% point, and its current is taken to
   grow linearly to 163 uA (the mean of the three M1 figures) at the end of
   the edge, 25 ps after it. That ramp removes 0.5 × 163 uA × 32.5 ps =
   2.65 fC, and the remaining 0.58 fC takes 3.5 ps. This part is 28.6 ps.
#. DYN falls from 1.2 to 0.6 V through the stack, less the keeper current,
   because Z is still low. The net current is 111.2, 68.0 and 45.6 uA at 1.2,
   0.9 and 0.6 V. 7.37 fF × 0.3 V / 89.6 uA = 24.7 ps and
   7.37 fF × 0.3 V / 56.8 uA = 38.9 ps, so this part is 63.6 ps.
#. Below half, Z rises and turns the keeper off. The net DYN current is taken
   as the mean stack current at 0.6 and 0.2 V (79.9 uA) less the mean keeper
   current at the two ends (54.2 uA with Z low, 3.8 uA with Z at 0.6 V), which
   is 50.9 uA, so DYN falls 0.1 V every 14.5 ps. Z needs
   6.71 fF × 0.6 V = 4.03 fC. In the four steps from 0.6 to 0.2 V the
   inverter delivers 18.9, 41.9, 69.0 and 101.0 uA, which is 3.34 fC in
   57.9 ps, and the last 0.69 fC at 118 uA takes 5.8 ps. This part is 63.7 ps.

The hand rise is 28.6 + 63.6 + 63.7 = 155.9 ps.

CLK to Z fall
-------------

As the edge starts, DYN and FOOT are at 0 V and Z at VDD, and A0 stays high
until 75 ps after the CLK 50% point.

#. MPRE conducts from CLK = VDD - 0.42 V, but the leg and M1 hold DYN at 0 V
   until M1 cuts off at CLK = 0.42 V, 7.5 ps after the 50% point. The MPRE
   current is taken to grow linearly from there to the end of the edge. While
   A0 is high the leg is on and FOOT is charged with DYN, so the load is
   7.48 + 5.29 = 12.77 fF. The ramp delivers 0.5 × 102.8 uA × 17.5 ps =
   0.90 fC, which sets DYN at 0.07 V at the end of the edge. DYN reaches
   0.3 V after 12.77 fF × 0.23 V / 102.8 uA = 28.5 ps and 0.46 V when A0
   starts to fall, 21.5 ps later at 93.6 uA. FOOT is then left behind, and
   7.48 fF × 0.142 V / 93.6 uA = 11.4 ps brings DYN to half. This part is
   86.4 ps.
#. MPRE alone charges DYN, since the keeper is nearly off while Z is above
   half. DYN rises 0.1 V every 9.27 ps from 0.6 to 0.8 V (80.6 uA) and every
   12.52 ps from 0.8 to 1.0 V (59.7 uA). In those four steps the inverter
   removes 10.3, 31.3, 57.2 and 88.1 uA, which is 2.20 fC in 43.6 ps, and the
   remaining 1.83 fC at 104.8 uA takes 17.5 ps. This part is 61.0 ps.

The hand fall is 86.4 + 61.0 = 147.4 ps.

Comparison
----------

The simulated figures are from
``python3 -m isobleed.ngspice benches/checks/stack_scheme_stages.sp isb_dor8_ss_1 tt``,
which cuts each delay where DYN crosses VDD/2. Its last row is a second cell
in the same deck that starts from the operating point with CLK low and A0
high, so FOOT starts at its settled 1.02 V, as after a long precharge. The
hand figure of that row uses 5.29 fF × 0.85 V for the first part.

==========================================  =========  ===============  ==========
delay                                       hand (ps)  simulation (ps)  sim / hand
==========================================  =========  ===============  ==========
rise, CLK to DYN half                       92.2       94.9             1.03
rise, DYN half to Z half                    63.7       74.9             1.18
rise, CLK to Z                              155.9      169.8            1.09
fall, CLK to DYN half                       86.4       85.4             0.99
fall, DYN half to Z half                    61.0       67.5             1.11
fall, CLK to Z                              147.4      152.9            1.04
rise, CLK to Z, FOOT settled at 1.02 V      163.6      176.0            1.08
==========================================  =========  ===============  ==========

The same run gives DYN at 0.06 V at the end of the falling CLK edge (0.07 V
by hand) and 0.51 V as A0 starts to fall (0.46 V by hand), with FOOT at
0.35 V there, where the hand calculation takes it up with DYN. The hand
calculation is short in the inverter parts. Z moves little until DYN is well
below half, so the keeper stays on longer than the linear mean assumes, and
the swing of DYN couples into Z through the inverter's gate-drain
capacitance, which is not counted.

Both delays agree within a factor of 1.2, so the note's figures stand and
neither the note nor the testbench needs a change.

Where the time goes
-------------------

An estimate that discharges a few femtofarads on DYN through one leg and M1
and adds a plain inverter delay gives 50 to 80 ps. The hand calculation shows
four terms that it leaves out.

* DYN carries 7.37 fF. The schematic gives each of the eight legs its own
  drain diffusion, and DYN also drives 1.5 um of inverter gate and the gate
  of MP.
* FOOT (5.29 fF) starts charged through the leg and must be pulled down by M1
  before DYN moves. That takes 28.6 ps, most of it the second half of the
  CLK edge.
* The keeper takes 54 of the 100 uA of the stack at DYN half. Without it, DYN
  would reach half in 7.37 fF × 0.6 V / 105.5 uA = 41.9 ps instead of
  63.6 ps.
* DYN falls at about 7 mV/ps, so the inverter takes 63.7 ps from DYN half to
  Z half. A step on DYN would give 4.03 fC / 197.2 uA = 20.4 ps.
