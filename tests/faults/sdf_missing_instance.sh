# Deliberate test bug: after the merged SDF of the extracted library is built, its instance of
# dfrtp_1 is renamed to one that verilog/harness.v does not hold.
set -e
sdf=build/sdf/tt_025C_1v80/extracted/ebpulse__tt_025C_1v80.sdf
make -s "$sdf"
sed -i 's/(INSTANCE sky130_fd_sc_hd__dfrtp_1)/(INSTANCE sky130_fd_sc_hd__dfrtp_1_renamed)/' "$sdf"
grep -q "(INSTANCE sky130_fd_sc_hd__dfrtp_1_renamed)" "$sdf"
