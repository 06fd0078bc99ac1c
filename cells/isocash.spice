.subckt isocash inp inn outp outn clk2x rst_n iref vdd vss

xcore inp inn outp outn dip din dop don
+ phi_az phi_s phi_t phi_h phi_d phi_c_b phi_r_b
+ vbp vbcm vcsref vdump ntail ncas vdd vss csh_core
xamp dip din dop don vcm_amp ibamp vdd vss dcfa_amp
xbias iref vbp vbcm ntail ncas vcsref vdump vcm_amp ibamp vdd vss bias
xclk clk2x rst_n phi_az phi_az_b phi_s phi_s_b phi_t phi_t_b phi_h phi_h_b
+ phi_r phi_r_b phi_d phi_d_b phi_c phi_c_b vdd vss clkgen

* wires between the blocks, estimated for a column pitch floorplan
cw_dip dip vss 25f
cw_din din vss 25f
cw_dop dop vss 25f
cw_don don vss 25f
cw_phi_az phi_az vss 40f
cw_phi_s phi_s vss 40f
cw_phi_t phi_t vss 40f
cw_phi_h phi_h vss 40f
cw_phi_d phi_d vss 40f
cw_phi_c_b phi_c_b vss 30f
cw_phi_r_b phi_r_b vss 40f
cw_vbp vbp vss 50f
cw_vbcm vbcm vss 50f
cw_ntail ntail vss 50f
cw_ncas ncas vss 50f
cw_vcsref vcsref vss 50f
cw_vdump vdump vss 60f
cw_vcm_amp vcm_amp vss 30f
cw_ibamp ibamp vss 30f

.ends isocash
