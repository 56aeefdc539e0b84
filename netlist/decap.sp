* diocal mirror-gate decoupling to vdd

.subckt decap vdd vbp vbc vbd

* vbp, 12.8 pF beside about 14 pF of source gates
* vbp still lags a 100 mV vdd step, the largest share of the supply step. 16 pF took only 0.06 % more off the step
* at ss_cold with low r and c, and cost start-up time and fine-path bandwidth
xcp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp4 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp5 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp6 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp7 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp8 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* vbc, 12.8 pF: takes the charge that the code drivers pull off the cascode gates
xcc1 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc2 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc3 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc4 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc5 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc6 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc7 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc8 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* vbd, 4.8 pF: takes the charge of the dump gates
xcd1 vbd vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd2 vbd vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcd3 vbd vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
.ends
