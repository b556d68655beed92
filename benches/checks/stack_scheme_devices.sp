isb_dor8_ss_1 device currents and node capacitances for the hand calculation of the clk to z delays
* run by isobleed.ngspice, which writes corner.spice; cell.spice is not used
* the sizes are those of cells/isb_dor8_ss_1.toml, and each probe holds the nodes around
* the probed one at the levels they have while it switches
.include corner.spice

* single devices, gate on, drain swept
vsupply supply 0 {vdd}
vnd nd 0 {vdd}
xleg nd supply 0 0 sg13_lv_nmos w=0.5u l=0.13u
vfoot1 foot1 0 {vdd}
xbleeder foot1 supply 0 0 sg13_lv_nmos w=0.6u l=0.13u
vpd pd 0 0
xinvp pd 0 supply supply sg13_lv_pmos w=1.0u l=0.13u
vpre dynpre 0 0
xpre dynpre 0 supply supply sg13_lv_pmos w=0.5u l=0.13u
vkeep dynkeep 0 0
xkeep dynkeep 0 supply supply sg13_lv_pmos w=0.3u l=0.13u

* keeper with z half way up, and the pmos threshold taken as benches/stack_scheme.sp takes the nmos one
vhalf half 0 {vdd/2}
vkeephalf dynkeephalf 0 0.2
xkeephalf dynkeephalf half supply supply sg13_lv_pmos w=0.3u l=0.13u
xvthp vthp vthp supply supply sg13_lv_pmos w=0.5u l=0.13u
ivthp vthp 0 {100n*0.5/0.13}

* one leg over the bleeder
vstack dynstack 0 {vdd}
xstackleg dynstack supply footstack 0 sg13_lv_nmos w=0.5u l=0.13u
xstackbleeder footstack supply 0 0 sg13_lv_nmos w=0.6u l=0.13u

* inverter current into z, z held at 0.3 v (rising) and 0.9 v (falling)
vinvrise dynrise 0 0
vzrise zrise 0 0.3
xrisep zrise dynrise supply supply sg13_lv_pmos w=1.0u l=0.13u
xrisen zrise dynrise 0 0 sg13_lv_nmos w=0.5u l=0.13u
vinvfall dynfall 0 {vdd}
vzfall zfall 0 0.9
xfallp zfall dynfall supply supply sg13_lv_pmos w=1.0u l=0.13u
xfalln zfall dynfall 0 0 sg13_lv_nmos w=0.5u l=0.13u

* dyn in evaluation: clk and a0 high, a1 to a7 low, foot and z low
vce ce 0 dc {vdd} ac 1
vcefoot cefoot 0 0
vcez cez 0 0
vcestk cestk 0 0.6
xcepre ce supply supply supply sg13_lv_pmos w=0.5u l=0.13u
xcekeep ce cez supply supply sg13_lv_pmos w=0.3u l=0.13u
xcelegon ce supply cefoot 0 sg13_lv_nmos w=0.5u l=0.13u
xcelegoff ce 0 cefoot 0 sg13_lv_nmos w=0.5u l=0.13u m=7
xcen ce cefoot cestk 0 sg13_lv_nmos w=0.4u l=0.13u
xcep cefoot ce cestk supply sg13_lv_pmos w=0.4u l=0.13u
xceinvp cez ce supply supply sg13_lv_pmos w=1.0u l=0.13u
xceinvn cez ce 0 0 sg13_lv_nmos w=0.5u l=0.13u

* dyn in precharge: clk low, a0 still high, a1 to a7 low, foot low, z high
vcp cp 0 dc 0 ac 1
vcpfoot cpfoot 0 0
vcpz cpz 0 {vdd}
vcpstk cpstk 0 0.6
xcppre cp 0 supply supply sg13_lv_pmos w=0.5u l=0.13u
xcpkeep cp cpz supply supply sg13_lv_pmos w=0.3u l=0.13u
xcplegon cp supply cpfoot 0 sg13_lv_nmos w=0.5u l=0.13u
xcplegoff cp 0 cpfoot 0 sg13_lv_nmos w=0.5u l=0.13u m=7
xcpn cp cpfoot cpstk 0 sg13_lv_nmos w=0.4u l=0.13u
xcpp cpfoot cp cpstk supply sg13_lv_pmos w=0.4u l=0.13u
xcpinvp cpz cp supply supply sg13_lv_pmos w=1.0u l=0.13u
xcpinvn cpz cp 0 0 sg13_lv_nmos w=0.5u l=0.13u

* foot: dyn, clk and a0 high, a1 to a7 low
vcf cf 0 dc 0 ac 1
vcfstk cfstk 0 0.9
xcflegon supply supply cf 0 sg13_lv_nmos w=0.5u l=0.13u
xcflegoff supply 0 cf 0 sg13_lv_nmos w=0.5u l=0.13u m=7
xcfbleeder cf supply 0 0 sg13_lv_nmos w=0.6u l=0.13u
xcfn supply cf cfstk 0 sg13_lv_nmos w=0.4u l=0.13u
xcfp cf supply cfstk supply sg13_lv_pmos w=0.4u l=0.13u

* z with its 5 ff load, dyn held at 0.3 v rising and 0.9 v falling
vczr czr 0 dc 0 ac 1
vczrdyn czrdyn 0 0.3
xczrkeep czrdyn czr supply supply sg13_lv_pmos w=0.3u l=0.13u
xczrp czr czrdyn supply supply sg13_lv_pmos w=1.0u l=0.13u
xczrn czr czrdyn 0 0 sg13_lv_nmos w=0.5u l=0.13u
cczr czr 0 5f
vczf czf 0 dc 0 ac 1
vczfdyn czfdyn 0 0.9
xczfkeep czfdyn czf supply supply sg13_lv_pmos w=0.3u l=0.13u
xczfp czf czfdyn supply supply sg13_lv_pmos w=1.0u l=0.13u
xczfn czf czfdyn 0 0 sg13_lv_nmos w=0.5u l=0.13u
cczf czf 0 5f

.control
set num_threads=1

* on-currents at |vgs| = |vds| = vdd
op
let ion_leg = -i(vnd)
let ion_bleeder = -i(vfoot1)
let ion_inverter_pmos = i(vpd)
let ion_precharge = i(vpre)
let ion_keeper = i(vkeep)
let keeper_half_020 = i(vkeephalf)
let vth_pmos = v(supply) - v(vthp)
print ion_leg ion_bleeder ion_inverter_pmos ion_precharge ion_keeper keeper_half_020 vth_pmos

* leg over bleeder, keeper and precharge against the dyn level
dc vstack 0 1.2 0.1
let stack = -i(vstack)
meas dc stack_120 find stack at=1.2
meas dc stack_090 find stack at=0.9
meas dc stack_060 find stack at=0.6
meas dc stack_030 find stack at=0.3
meas dc stack_020 find stack at=0.2
meas dc stack_foot_120 find v(footstack) at=1.2
meas dc stack_foot_060 find v(footstack) at=0.6
dc vkeep 0 1.2 0.1
let keeper = i(vkeep)
meas dc keeper_120 find keeper at=1.2
meas dc keeper_090 find keeper at=0.9
meas dc keeper_060 find keeper at=0.6
meas dc keeper_030 find keeper at=0.3
dc vpre 0 1.2 0.1
let precharge = i(vpre)
meas dc precharge_000 find precharge at=0
meas dc precharge_030 find precharge at=0.3
meas dc precharge_060 find precharge at=0.6
meas dc precharge_080 find precharge at=0.8
meas dc precharge_100 find precharge at=1.0
meas dc precharge_110 find precharge at=1.1
dc vfoot1 0 1.2 0.05
let bleeder = -i(vfoot1)
meas dc bleeder_070 find bleeder at=0.7
meas dc bleeder_040 find bleeder at=0.4
meas dc bleeder_015 find bleeder at=0.15

* inverter current into z against the dyn level
dc vinvrise 0 1.2 0.1
let rise = i(vzrise)
foreach level 0 1 2 3 4 5 6 7
  meas dc invrise_0{$level}0 find rise at=0.{$level}
end
dc vinvfall 0 1.2 0.1
let fall = -i(vzfall)
foreach level 5 6 7 8 9
  meas dc invfall_0{$level}0 find fall at=0.{$level}
end
meas dc invfall_100 find fall at=1.0
meas dc invfall_110 find fall at=1.1
meas dc invfall_120 find fall at=1.2

* capacitance averaged over the swing, from 1 ghz ac runs in 0.1 v steps;
* the sums and the counter live in the const plot, which every ac plot can see
setplot const
foreach name cap_dyn_evaluate cap_dyn_precharge cap_foot cap_z_rise cap_z_fall k
  let $name = 0
end
while const.k <= 12
  let level = const.k / 10
  alter vce dc = level
  alter vcp dc = level
  alter vcf dc = level
  alter vczr dc = level
  alter vczf dc = level
  ac lin 1 1g 1g
  let scale = 1 / (12 * 2 * pi * 1g)
  if const.k = 0 | const.k = 12
    let scale = scale / 2
  end
  let const.cap_dyn_evaluate = const.cap_dyn_evaluate - imag(i(vce)) * scale
  let const.cap_dyn_precharge = const.cap_dyn_precharge - imag(i(vcp)) * scale
  let const.cap_foot = const.cap_foot - imag(i(vcf)) * scale
  let const.cap_z_rise = const.cap_z_rise - imag(i(vczr)) * scale
  let const.cap_z_fall = const.cap_z_fall - imag(i(vczf)) * scale
  let const.k = const.k + 1
end
foreach name cap_dyn_evaluate cap_dyn_precharge cap_foot cap_z_rise cap_z_fall
  let $name = const.$name
  print $name
end
.endc

.end
