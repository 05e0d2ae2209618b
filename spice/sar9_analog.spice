.subckt sar9_analog VDD VSS VREF VINP VINN CLKC SAMPLE DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DN14 DN13 DN12 DN11 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 OUTP OUTN

* SAMPLING
xsample SAMPLE VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__buf_2
xsampleb SAMPLE VSS VSS VDD VDD sampleb_buf sky130_fd_sc_hd__inv_2
xswitchp VDD VSS VINP TOPP sample_buf sampleb_buf sar9_bootsw
xswitchn VDD VSS VINN TOPN sample_buf sampleb_buf sar9_bootsw

* DAC
xdac TOPP TOPN bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 VSS sar9_cdac
xdriverp VREF VSS gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
xdrivern VREF VSS gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv
xdecap VREF VSS sar9_decap

* DRIVER GATES
* The a halves and the monotonic lines take a buffer. The b halves take an
* inverting cell, so every controller line is low in the sampling state and
* a cleared latch puts its half at ground.
xbufp14 DP14 VSS VSS VDD VDD gp14 sky130_fd_sc_hd__buf_12
xbufp13 DP13 VSS VSS VDD VDD gp13 sky130_fd_sc_hd__bufinv_16
xbufp12 DP12 VSS VSS VDD VDD gp12 sky130_fd_sc_hd__buf_8
xbufp11 DP11 VSS VSS VDD VDD gp11 sky130_fd_sc_hd__bufinv_8
xbufp10 DP10 VSS VSS VDD VDD gp10 sky130_fd_sc_hd__buf_4
xbufp9 DP9 VSS VSS VDD VDD gp9 sky130_fd_sc_hd__bufinv_8
xbufp8 DP8 VSS VSS VDD VDD gp8 sky130_fd_sc_hd__buf_2
xbufp7 DP7 VSS VSS VDD VDD gp7 sky130_fd_sc_hd__inv_2
xbufp6 DP6 VSS VSS VDD VDD gp6 sky130_fd_sc_hd__buf_1
xbufp5 DP5 VSS VSS VDD VDD gp5 sky130_fd_sc_hd__inv_1
xbufp4 DP4 VSS VSS VDD VDD gp4 sky130_fd_sc_hd__buf_1
xbufp3 DP3 VSS VSS VDD VDD gp3 sky130_fd_sc_hd__inv_1
xbufp2 DP2 VSS VSS VDD VDD gp2 sky130_fd_sc_hd__buf_1
xbufp1 DP1 VSS VSS VDD VDD gp1 sky130_fd_sc_hd__buf_1
xbufn14 DN14 VSS VSS VDD VDD gn14 sky130_fd_sc_hd__buf_12
xbufn13 DN13 VSS VSS VDD VDD gn13 sky130_fd_sc_hd__bufinv_16
xbufn12 DN12 VSS VSS VDD VDD gn12 sky130_fd_sc_hd__buf_8
xbufn11 DN11 VSS VSS VDD VDD gn11 sky130_fd_sc_hd__bufinv_8
xbufn10 DN10 VSS VSS VDD VDD gn10 sky130_fd_sc_hd__buf_4
xbufn9 DN9 VSS VSS VDD VDD gn9 sky130_fd_sc_hd__bufinv_8
xbufn8 DN8 VSS VSS VDD VDD gn8 sky130_fd_sc_hd__buf_2
xbufn7 DN7 VSS VSS VDD VDD gn7 sky130_fd_sc_hd__inv_2
xbufn6 DN6 VSS VSS VDD VDD gn6 sky130_fd_sc_hd__buf_1
xbufn5 DN5 VSS VSS VDD VDD gn5 sky130_fd_sc_hd__inv_1
xbufn4 DN4 VSS VSS VDD VDD gn4 sky130_fd_sc_hd__buf_1
xbufn3 DN3 VSS VSS VDD VDD gn3 sky130_fd_sc_hd__inv_1
xbufn2 DN2 VSS VSS VDD VDD gn2 sky130_fd_sc_hd__buf_1
xbufn1 DN1 VSS VSS VDD VDD gn1 sky130_fd_sc_hd__buf_1

* COMPARATOR
xcomp VDD VSS CLKC TOPP TOPN decide_p decide_n sar9_comp
xoutp decide_p VSS VSS VDD VDD OUTP sky130_fd_sc_hd__buf_4
xoutn decide_n VSS VSS VDD VDD OUTN sky130_fd_sc_hd__buf_4

.ends sar9_analog
