* pleat-drive load fixture
.subckt pleat_pass GATE VDD VSS
vddp vddp VSS {vdd}
xmpass d GATE vddp vddp sg13_hv_pmos w=820u l=0.45u ng=82
rl d VSS 50
xcout d VSS cap_cmim w=258u l=258u
xpad GATE VDD cap_cmim w=93.84u l=93.84u
.ends pleat_pass
.subckt pleat_load GATE FB VDD VSS
xpass GATE VDD VSS pleat_pass
vkelvin FB GATE 0
.ends pleat_load
.subckt pleat_ibias IBIAS VSS
iref VDDI nref 5u
vddi VDDI VSS 3.3
xmr nref nref VSS VSS sg13_hv_nmos w=4u l=2u
xmo IBIAS nref VSS VSS sg13_hv_nmos w=4u l=2u
.ends pleat_ibias
