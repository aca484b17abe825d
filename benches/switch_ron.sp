* Switch on-resistance over each switch's voltage range

* Each switch passes 1 mV at the swept level with its gate fully on; the sizes repeat those in circuits/.
* Ranges are given against VSS, or against VDD for PMOS-only switches (negative numbers).

vdd vdd 0 {vdd}
vlevel level 0 0
elevelp levelp vdd level 0 1

* switchcap1 input T-switch half
vt_sc1_input d_sc1_input level 1m
xn_sc1_input d_sc1_input vdd level 0 sg13_lv_nmos w=16u l=0.13u ng=2
* switchcap1 bottom plate to VSS
vt_sc1_ground d_sc1_ground level 1m
xn_sc1_ground d_sc1_ground vdd level 0 sg13_lv_nmos w=24u l=0.13u ng=4
* switchcap1 top plate to VCMI
vt_sc1_top_vcmi d_sc1_top_vcmi level 1m
xn_sc1_top_vcmi d_sc1_top_vcmi vdd level 0 sg13_lv_nmos w=10u l=0.13u ng=2
* switchcap1 top plate to the OTA input
vt_sc1_top_x d_sc1_top_x level 1m
xn_sc1_top_x d_sc1_top_x vdd level 0 sg13_lv_nmos w=80u l=0.13u ng=10
* switchcap1 DAC plate switches
vt_sc1_dac d_sc1_dac level 1m
xn_sc1_dac d_sc1_dac vdd level 0 sg13_lv_nmos w=10u l=0.13u ng=2
* ota1 input chopper
vt_ota1_input_chopper d_ota1_input_chopper level 1m
xn_ota1_input_chopper d_ota1_input_chopper vdd level 0 sg13_lv_nmos w=10u l=0.13u ng=2
* ota1 folding-node chopper
vt_ota1_fold_chopper d_ota1_fold_chopper level 1m
xn_ota1_fold_chopper d_ota1_fold_chopper vdd level 0 sg13_lv_nmos w=5u l=0.13u ng=1
* ota1 source chopper, VDD less the range
vt_ota1_source_chopper d_ota1_source_chopper levelp -1m
xp_ota1_source_chopper d_ota1_source_chopper 0 levelp vdd sg13_lv_pmos w=10u l=0.13u ng=2
* ota1 CMFB gate, both halves 1 um
vt_cmfb_gate d_cmfb_gate level 1m
xn_cmfb_gate d_cmfb_gate vdd level 0 sg13_lv_nmos w=1u l=1u ng=1
xp_cmfb_gate d_cmfb_gate 0 level vdd sg13_lv_pmos w=1u l=1u ng=1
* switchcap2 sampling gate, PMOS as wide
vt_sc2_sample_gate d_sc2_sample_gate level 1m
xn_sc2_sample_gate d_sc2_sample_gate vdd level 0 sg13_lv_nmos w=5u l=1u ng=1
xp_sc2_sample_gate d_sc2_sample_gate 0 level vdd sg13_lv_pmos w=5u l=1u ng=1
* switchcap2 P2 short, PMOS as wide
vt_sc2_short_gate d_sc2_short_gate level 1m
xn_sc2_short_gate d_sc2_short_gate vdd level 0 sg13_lv_nmos w=10u l=1u ng=2
xp_sc2_short_gate d_sc2_short_gate 0 level vdd sg13_lv_pmos w=10u l=1u ng=2
* switchcap2 tie to VCMO, PMOS as wide
vt_sc2_vcmo_gate d_sc2_vcmo_gate level 1m
xn_sc2_vcmo_gate d_sc2_vcmo_gate vdd level 0 sg13_lv_nmos w=2u l=1u ng=1
xp_sc2_vcmo_gate d_sc2_vcmo_gate 0 level vdd sg13_lv_pmos w=2u l=1u ng=1
* switchcap2 top plate to the OTA input
vt_sc2_top_x d_sc2_top_x level 1m
xn_sc2_top_x d_sc2_top_x vdd level 0 sg13_lv_nmos w=2u l=0.13u ng=1
* summer input T-switch half
vt_summer_input d_summer_input level 1m
xn_summer_input d_summer_input vdd level 0 sg13_lv_nmos w=1u l=0.13u ng=1
* summer x1 gate, PMOS as wide
vt_summer_x1_gate d_summer_x1_gate level 1m
xn_summer_x1_gate d_summer_x1_gate vdd level 0 sg13_lv_nmos w=2u l=1u ng=1
xp_summer_x1_gate d_summer_x1_gate 0 level vdd sg13_lv_pmos w=2u l=1u ng=1
* summer x2 gate, PMOS as wide
vt_summer_x2_gate d_summer_x2_gate level 1m
xn_summer_x2_gate d_summer_x2_gate vdd level 0 sg13_lv_nmos w=1u l=1u ng=1
xp_summer_x2_gate d_summer_x2_gate 0 level vdd sg13_lv_pmos w=1u l=1u ng=1
* summer reset to VCMC, VDD less the range
vt_summer_reset d_summer_reset levelp -1m
xp_summer_reset d_summer_reset 0 levelp vdd sg13_lv_pmos w=1u l=0.13u ng=1

.dc vlevel -0.4 0.9 0.01
.control
run
let r_sc1_input = 1m/abs(i(vt_sc1_input))
meas dc ron_sc1_input_ohm max r_sc1_input from=-0.12 to=0.12
let r_sc1_ground = 1m/abs(i(vt_sc1_ground))
meas dc ron_sc1_ground_ohm max r_sc1_ground from=0.0 to=0.02
let r_sc1_top_vcmi = 1m/abs(i(vt_sc1_top_vcmi))
meas dc ron_sc1_top_vcmi_ohm max r_sc1_top_vcmi from=0.2 to=0.3
let r_sc1_top_x = 1m/abs(i(vt_sc1_top_x))
meas dc ron_sc1_top_x_ohm max r_sc1_top_x from=0.14 to=0.34
let r_sc1_dac = 1m/abs(i(vt_sc1_dac))
meas dc ron_sc1_dac_ohm max r_sc1_dac from=0.0 to=0.3
let r_ota1_input_chopper = 1m/abs(i(vt_ota1_input_chopper))
meas dc ron_ota1_input_chopper_ohm max r_ota1_input_chopper from=0.14 to=0.34
let r_ota1_fold_chopper = 1m/abs(i(vt_ota1_fold_chopper))
meas dc ron_ota1_fold_chopper_ohm max r_ota1_fold_chopper from=0.1 to=0.3
let r_ota1_source_chopper = 1m/abs(i(vt_ota1_source_chopper))
meas dc ron_ota1_source_chopper_ohm max r_ota1_source_chopper from=-0.3 to=-0.1
let r_cmfb_gate = 1m/abs(i(vt_cmfb_gate))
meas dc ron_cmfb_gate_ohm max r_cmfb_gate from=0.4 to=0.8
let r_sc2_sample_gate = 1m/abs(i(vt_sc2_sample_gate))
meas dc ron_sc2_sample_gate_ohm max r_sc2_sample_gate from=0.4 to=0.8
let r_sc2_short_gate = 1m/abs(i(vt_sc2_short_gate))
meas dc ron_sc2_short_gate_ohm max r_sc2_short_gate from=0.4 to=0.8
let r_sc2_vcmo_gate = 1m/abs(i(vt_sc2_vcmo_gate))
meas dc ron_sc2_vcmo_gate_ohm max r_sc2_vcmo_gate from=0.4 to=0.8
let r_sc2_top_x = 1m/abs(i(vt_sc2_top_x))
meas dc ron_sc2_top_x_ohm max r_sc2_top_x from=0.2 to=0.3
let r_summer_input = 1m/abs(i(vt_summer_input))
meas dc ron_summer_input_ohm max r_summer_input from=-0.12 to=0.12
let r_summer_x1_gate = 1m/abs(i(vt_summer_x1_gate))
meas dc ron_summer_x1_gate_ohm max r_summer_x1_gate from=0.4 to=0.8
let r_summer_x2_gate = 1m/abs(i(vt_summer_x2_gate))
meas dc ron_summer_x2_gate_ohm max r_summer_x2_gate from=0.4 to=0.8
let r_summer_reset = 1m/abs(i(vt_summer_reset))
meas dc ron_summer_reset_ohm max r_summer_reset from=-0.4 to=-0.28
rusage time
.endc
.end
