* diocal mirror-gate decoupling to vdd

.subckt decap vdd vbp vbc

* vbp, 3.2 pF beside about 20 pF of source gates: holds the sources' gate-source voltage through a vdd step
* more would slow the fine path, whose current moves vbp through the input diode
xcp1 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcp2 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

* vbc, 8 pF: takes the charge that the code drivers pull off the cascode gates
xcc1 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc2 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc3 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc4 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3
xcc5 vbc vdd sky130_fd_pr__cap_mim_m3_1 w=28.3 l=28.3

.ends
