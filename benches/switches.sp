Switch on-resistance at the passed voltages

* each switch sits between two sources 1 mV apart, centred on the voltage it passes
.param dv=0.5m
Vsupply vdd 0 {vdd}

* first integrator banks
* bootstrapped track gate, its gate held 0.9 of VDD above the input as the boost capacitor leaves it
.param boost=0.9
Xbank_input_0p45 a_bank_input_0p45 g_bank_input_0p45 b_bank_input_0p45 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XM0P1 of hulmod_int1_sc
Vg_bank_input_0p45 g_bank_input_0p45 0 {0.45 + boost*vdd}
Va_bank_input_0p45 a_bank_input_0p45 0 {0.45 + dv}
Vb_bank_input_0p45 b_bank_input_0p45 0 {0.45 - dv}
Xbank_input_0p6 a_bank_input_0p6 g_bank_input_0p6 b_bank_input_0p6 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XM0P1 of hulmod_int1_sc
Vg_bank_input_0p6 g_bank_input_0p6 0 {0.6 + boost*vdd}
Va_bank_input_0p6 a_bank_input_0p6 0 {0.6 + dv}
Vb_bank_input_0p6 b_bank_input_0p6 0 {0.6 - dv}
Xbank_input_0p75 a_bank_input_0p75 g_bank_input_0p75 b_bank_input_0p75 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XM0P1 of hulmod_int1_sc
Vg_bank_input_0p75 g_bank_input_0p75 0 {0.75 + boost*vdd}
Va_bank_input_0p75 a_bank_input_0p75 0 {0.75 + dv}
Vb_bank_input_0p75 b_bank_input_0p75 0 {0.75 - dv}
Xbank_top_0p14 a_bank_top_0p14 vdd b_bank_top_0p14 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XM0P3 of hulmod_int1
Va_bank_top_0p14 a_bank_top_0p14 0 {0.14 + dv}
Vb_bank_top_0p14 b_bank_top_0p14 0 {0.14 - dv}
Xbank_top_0p2 a_bank_top_0p2 vdd b_bank_top_0p2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XM0P3 of hulmod_int1
Va_bank_top_0p2 a_bank_top_0p2 0 {0.2 + dv}
Vb_bank_top_0p2 b_bank_top_0p2 0 {0.2 - dv}
Xbank_release_0p14 a_bank_release_0p14 vdd b_bank_release_0p14 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XM0P4 of hulmod_int1
Va_bank_release_0p14 a_bank_release_0p14 0 {0.14 + dv}
Vb_bank_release_0p14 b_bank_release_0p14 0 {0.14 - dv}
Xbank_release_0p2 a_bank_release_0p2 vdd b_bank_release_0p2 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XM0P4 of hulmod_int1
Va_bank_release_0p2 a_bank_release_0p2 0 {0.2 + dv}
Vb_bank_release_0p2 b_bank_release_0p2 0 {0.2 - dv}
Xbank_bottom_0p14 a_bank_bottom_0p14 vdd b_bank_bottom_0p14 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XM0P5 of hulmod_int1
Va_bank_bottom_0p14 a_bank_bottom_0p14 0 {0.14 + dv}
Vb_bank_bottom_0p14 b_bank_bottom_0p14 0 {0.14 - dv}
Xbank_bottom_0p2 a_bank_bottom_0p2 vdd b_bank_bottom_0p2 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XM0P5 of hulmod_int1
Va_bank_bottom_0p2 a_bank_bottom_0p2 0 {0.2 + dv}
Vb_bank_bottom_0p2 b_bank_bottom_0p2 0 {0.2 - dv}

* dac units, rails and top plates
Xdac_unit_p_1p0 a_dac_unit_p_1p0 0 b_dac_unit_p_1p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XDP0 of hulmod_dac
Va_dac_unit_p_1p0 a_dac_unit_p_1p0 0 {1.0 + dv}
Vb_dac_unit_p_1p0 b_dac_unit_p_1p0 0 {1.0 - dv}
* the unit pmos still conducts when the rail returns to VREFN, in parallel with XDR0
Xdac_unit_p_0p2 a_dac_unit_p_0p2 0 b_dac_unit_p_0p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XDP0 of hulmod_dac
Va_dac_unit_p_0p2 a_dac_unit_p_0p2 0 {0.2 + dv}
Vb_dac_unit_p_0p2 b_dac_unit_p_0p2 0 {0.2 - dv}
Xdac_unit_n_0p2 a_dac_unit_n_0p2 vdd b_dac_unit_n_0p2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ XDN0 of hulmod_dac
Va_dac_unit_n_0p2 a_dac_unit_n_0p2 0 {0.2 + dv}
Vb_dac_unit_n_0p2 b_dac_unit_n_0p2 0 {0.2 - dv}
Xdac_return_0p2 a_dac_return_0p2 vdd b_dac_return_0p2 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ XDR0 of hulmod_dac
Va_dac_return_0p2 a_dac_return_0p2 0 {0.2 + dv}
Vb_dac_return_0p2 b_dac_return_0p2 0 {0.2 - dv}
Xdac_rail_p_1p0 a_dac_rail_p_1p0 0 b_dac_rail_p_1p0 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XRPP of hulmod_dac
Va_dac_rail_p_1p0 a_dac_rail_p_1p0 0 {1.0 + dv}
Vb_dac_rail_p_1p0 b_dac_rail_p_1p0 0 {1.0 - dv}
Xdac_rail_n_0p2 a_dac_rail_n_0p2 vdd b_dac_rail_n_0p2 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XRPN of hulmod_dac
Va_dac_rail_n_0p2 a_dac_rail_n_0p2 0 {0.2 + dv}
Vb_dac_rail_n_0p2 b_dac_rail_n_0p2 0 {0.2 - dv}
Xdac_top_vcmi_0p14 a_dac_top_vcmi_0p14 vdd b_dac_top_vcmi_0p14 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XTPR of hulmod_dac
Va_dac_top_vcmi_0p14 a_dac_top_vcmi_0p14 0 {0.14 + dv}
Vb_dac_top_vcmi_0p14 b_dac_top_vcmi_0p14 0 {0.14 - dv}
Xdac_top_vcmi_0p2 a_dac_top_vcmi_0p2 vdd b_dac_top_vcmi_0p2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XTPR of hulmod_dac
Va_dac_top_vcmi_0p2 a_dac_top_vcmi_0p2 0 {0.2 + dv}
Vb_dac_top_vcmi_0p2 b_dac_top_vcmi_0p2 0 {0.2 - dv}
Xdac_top_sum_0p14 a_dac_top_sum_0p14 vdd b_dac_top_sum_0p14 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XTPS of hulmod_dac
Va_dac_top_sum_0p14 a_dac_top_sum_0p14 0 {0.14 + dv}
Vb_dac_top_sum_0p14 b_dac_top_sum_0p14 0 {0.14 - dv}
Xdac_top_sum_0p2 a_dac_top_sum_0p2 vdd b_dac_top_sum_0p2 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XTPS of hulmod_dac
Va_dac_top_sum_0p2 a_dac_top_sum_0p2 0 {0.2 + dv}
Vb_dac_top_sum_0p2 b_dac_top_sum_0p2 0 {0.2 - dv}

* second integrator
Xint2_input_0p4_n a_int2_input_0p4 vdd b_int2_input_0p4 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Xtrack_np of hulmod_int2
Xint2_input_0p4_p a_int2_input_0p4 0 b_int2_input_0p4 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ Xtrack_pp of hulmod_int2
Va_int2_input_0p4 a_int2_input_0p4 0 {0.4 + dv}
Vb_int2_input_0p4 b_int2_input_0p4 0 {0.4 - dv}
Xint2_input_0p6_n a_int2_input_0p6 vdd b_int2_input_0p6 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Xtrack_np of hulmod_int2
Xint2_input_0p6_p a_int2_input_0p6 0 b_int2_input_0p6 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ Xtrack_pp of hulmod_int2
Va_int2_input_0p6 a_int2_input_0p6 0 {0.6 + dv}
Vb_int2_input_0p6 b_int2_input_0p6 0 {0.6 - dv}
Xint2_input_0p8_n a_int2_input_0p8 vdd b_int2_input_0p8 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Xtrack_np of hulmod_int2
Xint2_input_0p8_p a_int2_input_0p8 0 b_int2_input_0p8 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ Xtrack_pp of hulmod_int2
Va_int2_input_0p8 a_int2_input_0p8 0 {0.8 + dv}
Vb_int2_input_0p8 b_int2_input_0p8 0 {0.8 - dv}
Xint2_short_0p6_n a_int2_short_0p6 vdd b_int2_short_0p6 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ Xshort_n of hulmod_int2
Xint2_short_0p6_p a_int2_short_0p6 0 b_int2_short_0p6 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ Xshort_p of hulmod_int2
Va_int2_short_0p6 a_int2_short_0p6 0 {0.6 + dv}
Vb_int2_short_0p6 b_int2_short_0p6 0 {0.6 - dv}
Xint2_top_0p2 a_int2_top_0p2 vdd b_int2_top_0p2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xtop_p of hulmod_int2
Va_int2_top_0p2 a_int2_top_0p2 0 {0.2 + dv}
Vb_int2_top_0p2 b_int2_top_0p2 0 {0.2 - dv}
Xint2_release_0p14 a_int2_release_0p14 vdd b_int2_release_0p14 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xrelease_p of hulmod_int2
Va_int2_release_0p14 a_int2_release_0p14 0 {0.14 + dv}
Vb_int2_release_0p14 b_int2_release_0p14 0 {0.14 - dv}
Xint2_release_0p2 a_int2_release_0p2 vdd b_int2_release_0p2 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xrelease_p of hulmod_int2
Va_int2_release_0p2 a_int2_release_0p2 0 {0.2 + dv}
Vb_int2_release_0p2 b_int2_release_0p2 0 {0.2 - dv}

* third integrator
Xint3_input_0p4_n a_int3_input_0p4 vdd b_int3_input_0p4 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xtrack_np of hulmod_int3
Xint3_input_0p4_p a_int3_input_0p4 0 b_int3_input_0p4 vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ Xtrack_pp of hulmod_int3
Va_int3_input_0p4 a_int3_input_0p4 0 {0.4 + dv}
Vb_int3_input_0p4 b_int3_input_0p4 0 {0.4 - dv}
Xint3_input_0p6_n a_int3_input_0p6 vdd b_int3_input_0p6 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xtrack_np of hulmod_int3
Xint3_input_0p6_p a_int3_input_0p6 0 b_int3_input_0p6 vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ Xtrack_pp of hulmod_int3
Va_int3_input_0p6 a_int3_input_0p6 0 {0.6 + dv}
Vb_int3_input_0p6 b_int3_input_0p6 0 {0.6 - dv}
Xint3_input_0p8_n a_int3_input_0p8 vdd b_int3_input_0p8 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xtrack_np of hulmod_int3
Xint3_input_0p8_p a_int3_input_0p8 0 b_int3_input_0p8 vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ Xtrack_pp of hulmod_int3
Va_int3_input_0p8 a_int3_input_0p8 0 {0.8 + dv}
Vb_int3_input_0p8 b_int3_input_0p8 0 {0.8 - dv}
Xint3_short_0p6_n a_int3_short_0p6 vdd b_int3_short_0p6 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ Xshort_n of hulmod_int3
Xint3_short_0p6_p a_int3_short_0p6 0 b_int3_short_0p6 vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ Xshort_p of hulmod_int3
Va_int3_short_0p6 a_int3_short_0p6 0 {0.6 + dv}
Vb_int3_short_0p6 b_int3_short_0p6 0 {0.6 - dv}
Xint3_top_0p2 a_int3_top_0p2 vdd b_int3_top_0p2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Xtop_p of hulmod_int3
Va_int3_top_0p2 a_int3_top_0p2 0 {0.2 + dv}
Vb_int3_top_0p2 b_int3_top_0p2 0 {0.2 - dv}
Xint3_release_0p14 a_int3_release_0p14 vdd b_int3_release_0p14 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Xrelease_p of hulmod_int3
Va_int3_release_0p14 a_int3_release_0p14 0 {0.14 + dv}
Vb_int3_release_0p14 b_int3_release_0p14 0 {0.14 - dv}
Xint3_release_0p2 a_int3_release_0p2 vdd b_int3_release_0p2 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ Xrelease_p of hulmod_int3
Va_int3_release_0p2 a_int3_release_0p2 0 {0.2 + dv}
Vb_int3_release_0p2 b_int3_release_0p2 0 {0.2 - dv}

* summer bottom plates
Xsum_u_0p4_n a_sum_u_0p4 vdd b_sum_u_0p4 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ XUPN of hulmod_flash
Xsum_u_0p4_p a_sum_u_0p4 0 b_sum_u_0p4 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ XUPP of hulmod_flash
Va_sum_u_0p4 a_sum_u_0p4 0 {0.4 + dv}
Vb_sum_u_0p4 b_sum_u_0p4 0 {0.4 - dv}
Xsum_u_0p6_n a_sum_u_0p6 vdd b_sum_u_0p6 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ XUPN of hulmod_flash
Xsum_u_0p6_p a_sum_u_0p6 0 b_sum_u_0p6 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ XUPP of hulmod_flash
Va_sum_u_0p6 a_sum_u_0p6 0 {0.6 + dv}
Vb_sum_u_0p6 b_sum_u_0p6 0 {0.6 - dv}
Xsum_u_0p8_n a_sum_u_0p8 vdd b_sum_u_0p8 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ XUPN of hulmod_flash
Xsum_u_0p8_p a_sum_u_0p8 0 b_sum_u_0p8 vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ XUPP of hulmod_flash
Va_sum_u_0p8 a_sum_u_0p8 0 {0.8 + dv}
Vb_sum_u_0p8 b_sum_u_0p8 0 {0.8 - dv}
Xsum_y1_0p4_n a_sum_y1_0p4 vdd b_sum_y1_0p4 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XAPN of hulmod_flash
Xsum_y1_0p4_p a_sum_y1_0p4 0 b_sum_y1_0p4 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ XAPP of hulmod_flash
Va_sum_y1_0p4 a_sum_y1_0p4 0 {0.4 + dv}
Vb_sum_y1_0p4 b_sum_y1_0p4 0 {0.4 - dv}
Xsum_y1_0p6_n a_sum_y1_0p6 vdd b_sum_y1_0p6 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XAPN of hulmod_flash
Xsum_y1_0p6_p a_sum_y1_0p6 0 b_sum_y1_0p6 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ XAPP of hulmod_flash
Va_sum_y1_0p6 a_sum_y1_0p6 0 {0.6 + dv}
Vb_sum_y1_0p6 b_sum_y1_0p6 0 {0.6 - dv}
Xsum_y1_0p8_n a_sum_y1_0p8 vdd b_sum_y1_0p8 0 sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XAPN of hulmod_flash
Xsum_y1_0p8_p a_sum_y1_0p8 0 b_sum_y1_0p8 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ XAPP of hulmod_flash
Va_sum_y1_0p8 a_sum_y1_0p8 0 {0.8 + dv}
Vb_sum_y1_0p8 b_sum_y1_0p8 0 {0.8 - dv}
Xsum_y2_0p4_n a_sum_y2_0p4 vdd b_sum_y2_0p4 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ XBPN of hulmod_flash
Xsum_y2_0p4_p a_sum_y2_0p4 0 b_sum_y2_0p4 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ XBPP of hulmod_flash
Va_sum_y2_0p4 a_sum_y2_0p4 0 {0.4 + dv}
Vb_sum_y2_0p4 b_sum_y2_0p4 0 {0.4 - dv}
Xsum_y2_0p6_n a_sum_y2_0p6 vdd b_sum_y2_0p6 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ XBPN of hulmod_flash
Xsum_y2_0p6_p a_sum_y2_0p6 0 b_sum_y2_0p6 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ XBPP of hulmod_flash
Va_sum_y2_0p6 a_sum_y2_0p6 0 {0.6 + dv}
Vb_sum_y2_0p6 b_sum_y2_0p6 0 {0.6 - dv}
Xsum_y2_0p8_n a_sum_y2_0p8 vdd b_sum_y2_0p8 0 sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ XBPN of hulmod_flash
Xsum_y2_0p8_p a_sum_y2_0p8 0 b_sum_y2_0p8 vdd sg13_lv_pmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ XBPP of hulmod_flash
Va_sum_y2_0p8 a_sum_y2_0p8 0 {0.8 + dv}
Vb_sum_y2_0p8 b_sum_y2_0p8 0 {0.8 - dv}
Xsum_y3_0p4_n a_sum_y3_0p4 vdd b_sum_y3_0p4 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XCPN of hulmod_flash
Xsum_y3_0p4_p a_sum_y3_0p4 0 b_sum_y3_0p4 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XCPP of hulmod_flash
Va_sum_y3_0p4 a_sum_y3_0p4 0 {0.4 + dv}
Vb_sum_y3_0p4 b_sum_y3_0p4 0 {0.4 - dv}
Xsum_y3_0p6_n a_sum_y3_0p6 vdd b_sum_y3_0p6 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XCPN of hulmod_flash
Xsum_y3_0p6_p a_sum_y3_0p6 0 b_sum_y3_0p6 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XCPP of hulmod_flash
Va_sum_y3_0p6 a_sum_y3_0p6 0 {0.6 + dv}
Vb_sum_y3_0p6 b_sum_y3_0p6 0 {0.6 - dv}
Xsum_y3_0p8_n a_sum_y3_0p8 vdd b_sum_y3_0p8 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XCPN of hulmod_flash
Xsum_y3_0p8_p a_sum_y3_0p8 0 b_sum_y3_0p8 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XCPP of hulmod_flash
Va_sum_y3_0p8 a_sum_y3_0p8 0 {0.8 + dv}
Vb_sum_y3_0p8 b_sum_y3_0p8 0 {0.8 - dv}
Xsum_short_0p6_n a_sum_short_0p6 vdd b_sum_short_0p6 0 sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ XUSN of hulmod_flash, also XASN and XBSN
Xsum_short_0p6_p a_sum_short_0p6 0 b_sum_short_0p6 vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ XUSP of hulmod_flash, also XASP and XBSP
Va_sum_short_0p6 a_sum_short_0p6 0 {0.6 + dv}
Vb_sum_short_0p6 b_sum_short_0p6 0 {0.6 - dv}
Xsum_short_y3_0p6_n a_sum_short_y3_0p6 vdd b_sum_short_y3_0p6 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XCSN of hulmod_flash
Xsum_short_y3_0p6_p a_sum_short_y3_0p6 0 b_sum_short_y3_0p6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ XCSP of hulmod_flash
Va_sum_short_y3_0p6 a_sum_short_y3_0p6 0 {0.6 + dv}
Vb_sum_short_y3_0p6 b_sum_short_y3_0p6 0 {0.6 - dv}

* summer top plates to the lowest and highest ladder tap
Xsum_reset_0p257 a_sum_reset_0p257 vdd b_sum_reset_0p257 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XRP of hulmod_comp
Va_sum_reset_0p257 a_sum_reset_0p257 0 {0.257 + dv}
Vb_sum_reset_0p257 b_sum_reset_0p257 0 {0.257 - dv}
Xsum_reset_0p429 a_sum_reset_0p429 vdd b_sum_reset_0p429 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XRP of hulmod_comp
Va_sum_reset_0p429 a_sum_reset_0p429 0 {0.429 + dv}
Vb_sum_reset_0p429 b_sum_reset_0p429 0 {0.429 - dv}

* common-mode feedback, output and VCM gates of both amplifiers
Xcmfb_gate_0p4_n a_cmfb_gate_0p4 vdd b_cmfb_gate_0p4 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR1 of hulmod_ota1, Xconnect_tpn of hulmod_ota2
Xcmfb_gate_0p4_p a_cmfb_gate_0p4 0 b_cmfb_gate_0p4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMR2 of hulmod_ota1, Xconnect_tpp of hulmod_ota2
Va_cmfb_gate_0p4 a_cmfb_gate_0p4 0 {0.4 + dv}
Vb_cmfb_gate_0p4 b_cmfb_gate_0p4 0 {0.4 - dv}
Xcmfb_gate_0p6_n a_cmfb_gate_0p6 vdd b_cmfb_gate_0p6 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR5 of hulmod_ota1, Xcharge_tpn of hulmod_ota2
Xcmfb_gate_0p6_p a_cmfb_gate_0p6 0 b_cmfb_gate_0p6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMR6 of hulmod_ota1, Xcharge_tpp of hulmod_ota2
Va_cmfb_gate_0p6 a_cmfb_gate_0p6 0 {0.6 + dv}
Vb_cmfb_gate_0p6 b_cmfb_gate_0p6 0 {0.6 - dv}
Xcmfb_gate_0p8_n a_cmfb_gate_0p8 vdd b_cmfb_gate_0p8 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR1 of hulmod_ota1, Xconnect_tpn of hulmod_ota2
Xcmfb_gate_0p8_p a_cmfb_gate_0p8 0 b_cmfb_gate_0p8 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ XMR2 of hulmod_ota1, Xconnect_tpp of hulmod_ota2
Va_cmfb_gate_0p8 a_cmfb_gate_0p8 0 {0.8 + dv}
Vb_cmfb_gate_0p8 b_cmfb_gate_0p8 0 {0.8 - dv}

* common-mode feedback, control side at the replica level, 0.33 V at ff and 105 C up to 0.51 V at ss and -40 C
Xcmfb_control_0p4 a_cmfb_control_0p4 vdd b_cmfb_control_0p4 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR9 of hulmod_ota1, Xconnect_bp of hulmod_ota2
Va_cmfb_control_0p4 a_cmfb_control_0p4 0 {0.4 + dv}
Vb_cmfb_control_0p4 b_cmfb_control_0p4 0 {0.4 - dv}
Xcmfb_control_0p45 a_cmfb_control_0p45 vdd b_cmfb_control_0p45 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR9 of hulmod_ota1, Xconnect_bp of hulmod_ota2
Va_cmfb_control_0p45 a_cmfb_control_0p45 0 {0.45 + dv}
Vb_cmfb_control_0p45 b_cmfb_control_0p45 0 {0.45 - dv}
Xcmfb_control_0p5 a_cmfb_control_0p5 vdd b_cmfb_control_0p5 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ XMR11 of hulmod_ota1, Xcharge_bp of hulmod_ota2
Va_cmfb_control_0p5 a_cmfb_control_0p5 0 {0.5 + dv}
Vb_cmfb_control_0p5 b_cmfb_control_0p5 0 {0.5 - dv}

* first amplifier choppers, input at the summing-node level and output at the folding level (0.24 to 0.25 V at tt)
Xchop_in_0p14 a_chop_in_0p14 vdd b_chop_in_0p14 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ XMCI1 of hulmod_ota1
Va_chop_in_0p14 a_chop_in_0p14 0 {0.14 + dv}
Vb_chop_in_0p14 b_chop_in_0p14 0 {0.14 - dv}
Xchop_in_0p2 a_chop_in_0p2 vdd b_chop_in_0p2 0 sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ XMCI1 of hulmod_ota1
Va_chop_in_0p2 a_chop_in_0p2 0 {0.2 + dv}
Vb_chop_in_0p2 b_chop_in_0p2 0 {0.2 - dv}
Xchop_out_0p25 a_chop_out_0p25 vdd b_chop_out_0p25 0 sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ XMCO1 of hulmod_ota1
Va_chop_out_0p25 a_chop_out_0p25 0 {0.25 + dv}
Vb_chop_out_0p25 b_chop_out_0p25 0 {0.25 - dv}

.control
set num_threads=1
op

* the mean of both source currents cancels junction leakage to the bulk
foreach sw bank_input_0p45 bank_input_0p6 bank_input_0p75 bank_top_0p14 bank_top_0p2 bank_release_0p14 bank_release_0p2 bank_bottom_0p14 bank_bottom_0p2 dac_unit_p_1p0 dac_unit_p_0p2 dac_unit_n_0p2 dac_return_0p2 dac_rail_p_1p0 dac_rail_n_0p2 dac_top_vcmi_0p14 dac_top_vcmi_0p2 dac_top_sum_0p14 dac_top_sum_0p2 int2_input_0p4 int2_input_0p6 int2_input_0p8 int2_short_0p6 int2_top_0p2 int2_release_0p14 int2_release_0p2 int3_input_0p4 int3_input_0p6 int3_input_0p8 int3_short_0p6 int3_top_0p2 int3_release_0p14 int3_release_0p2 sum_u_0p4 sum_u_0p6 sum_u_0p8 sum_y1_0p4 sum_y1_0p6 sum_y1_0p8 sum_y2_0p4 sum_y2_0p6 sum_y2_0p8 sum_y3_0p4 sum_y3_0p6 sum_y3_0p8 sum_short_0p6 sum_short_y3_0p6 sum_reset_0p257 sum_reset_0p429 cmfb_gate_0p4 cmfb_gate_0p6 cmfb_gate_0p8 cmfb_control_0p4 cmfb_control_0p45 cmfb_control_0p5 chop_in_0p14 chop_in_0p2 chop_out_0p25
  let current = 0
  let current = 0.5 * (i(vb_{$sw}) - i(va_{$sw}))
  if current > 0
    let resistance = 1m / current
    echo "{$sw}_ohm = $&resistance"
  else
    echo "error: no current through $sw"
  end
end
.endc
.end
