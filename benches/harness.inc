* whole-macro harness

* ramp the macro and bench supplies
* Both supplies start at 0 V and every deck starts its transient there with uic, to avoid the
* false operating point that the whole macro finds at sf, -40 C.
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vbench vbench 0 pwl(0 0 {t_ramp} {vdd})

* buffer every input with kit cells
xbclk in_clk 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xben in_en 0 0 vbench vbench en sky130_fd_sc_hd__buf_2
xbwe in_we 0 0 vbench vbench we sky130_fd_sc_hd__buf_2
xbref in_ref 0 0 vbench vbench ref sky130_fd_sc_hd__buf_2
xbslp in_sleep 0 0 vbench vbench sleep sky130_fd_sc_hd__buf_2
xba0 in_a0 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xba1 in_a1 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xba2 in_a2 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xba3 in_a3 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2
xbd0 in_d0 0 0 vbench vbench d0 sky130_fd_sc_hd__buf_2
xbd1 in_d1 0 0 vbench vbench d1 sky130_fd_sc_hd__buf_2
xbd2 in_d2 0 0 vbench vbench d2 sky130_fd_sc_hd__buf_2
xbd3 in_d3 0 0 vbench vbench d3 sky130_fd_sc_hd__buf_2
xbd4 in_d4 0 0 vbench vbench d4 sky130_fd_sc_hd__buf_2
xbd5 in_d5 0 0 vbench vbench d5 sky130_fd_sc_hd__buf_2
xbd6 in_d6 0 0 vbench vbench d6 sky130_fd_sc_hd__buf_2
xbd7 in_d7 0 0 vbench vbench d7 sky130_fd_sc_hd__buf_2
xbd8 in_d8 0 0 vbench vbench d8 sky130_fd_sc_hd__buf_2
xbd9 in_d9 0 0 vbench vbench d9 sky130_fd_sc_hd__buf_2
xbd10 in_d10 0 0 vbench vbench d10 sky130_fd_sc_hd__buf_2
xbd11 in_d11 0 0 vbench vbench d11 sky130_fd_sc_hd__buf_2
xbd12 in_d12 0 0 vbench vbench d12 sky130_fd_sc_hd__buf_2
xbd13 in_d13 0 0 vbench vbench d13 sky130_fd_sc_hd__buf_2
xbd14 in_d14 0 0 vbench vbench d14 sky130_fd_sc_hd__buf_2
xbd15 in_d15 0 0 vbench vbench d15 sky130_fd_sc_hd__buf_2

* route from each driver to its macro pin
crclk clk 0 20f
cren en 0 20f
crwe we 0 20f
crref ref 0 20f
crsleep sleep 0 20f
cra0 a0 0 20f
cra1 a1 0 20f
cra2 a2 0 20f
cra3 a3 0 20f
crd0 d0 0 20f
crd1 d1 0 20f
crd2 d2 0 20f
crd3 d3 0 20f
crd4 d4 0 20f
crd5 d5 0 20f
crd6 d6 0 20f
crd7 d7 0 20f
crd8 d8 0 20f
crd9 d9 0 20f
crd10 d10 0 20f
crd11 d11 0 20f
crd12 d12 0 20f
crd13 d13 0 20f
crd14 d14 0 20f
crd15 d15 0 20f

* tie the trim code to 011
xtie0 0 0 vbench vbench trim_hi trim_lo sky130_fd_sc_hd__conb_1
xtrm0 trim_hi 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1
xtrm1 trim_hi 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
xtrm2 trim_lo 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1

* macro under test
xdut clk en we ref a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ sleep trim0 trim1 trim2 vdd 0 fendram

* load each Q like the host
xlq0 q0 0 0 vbench vbench lq0 sky130_fd_sc_hd__inv_1
xlq1 q1 0 0 vbench vbench lq1 sky130_fd_sc_hd__inv_1
xlq2 q2 0 0 vbench vbench lq2 sky130_fd_sc_hd__inv_1
xlq3 q3 0 0 vbench vbench lq3 sky130_fd_sc_hd__inv_1
xlq4 q4 0 0 vbench vbench lq4 sky130_fd_sc_hd__inv_1
xlq5 q5 0 0 vbench vbench lq5 sky130_fd_sc_hd__inv_1
xlq6 q6 0 0 vbench vbench lq6 sky130_fd_sc_hd__inv_1
xlq7 q7 0 0 vbench vbench lq7 sky130_fd_sc_hd__inv_1
xlq8 q8 0 0 vbench vbench lq8 sky130_fd_sc_hd__inv_1
xlq9 q9 0 0 vbench vbench lq9 sky130_fd_sc_hd__inv_1
xlq10 q10 0 0 vbench vbench lq10 sky130_fd_sc_hd__inv_1
xlq11 q11 0 0 vbench vbench lq11 sky130_fd_sc_hd__inv_1
xlq12 q12 0 0 vbench vbench lq12 sky130_fd_sc_hd__inv_1
xlq13 q13 0 0 vbench vbench lq13 sky130_fd_sc_hd__inv_1
xlq14 q14 0 0 vbench vbench lq14 sky130_fd_sc_hd__inv_1
xlq15 q15 0 0 vbench vbench lq15 sky130_fd_sc_hd__inv_1
cq0 q0 0 15f
cq1 q1 0 15f
cq2 q2 0 15f
cq3 q3 0 15f
cq4 q4 0 15f
cq5 q5 0 15f
cq6 q6 0 15f
cq7 q7 0 15f
cq8 q8 0 15f
cq9 q9 0 15f
cq10 q10 0 15f
cq11 q11 0 15f
cq12 q12 0 15f
cq13 q13 0 15f
cq14 q14 0 15f
cq15 q15 0 15f
