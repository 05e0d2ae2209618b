.subckt sar9_analog VDD VSS VREF VREFL VINP VINN CLKC SAMPLE SELL
+ DP14 DP13 DP12 DP11 DP10 DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DN14 DN13 DN12 DN11 DN10 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1
+ DPB14 DPB13 DPB12 DPB11 DPB10 DPB9 DPB8 DPB7 DPB6 DPB5 DPB4 DPB3 DPB2 DPB1 DNB14 DNB13 DNB12 DNB11 DNB10 DNB9 DNB8 DNB7 DNB6 DNB5 DNB4 DNB3 DNB2 DNB1
+ OUTP OUTN

* SAMPLING
xsample SAMPLE VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__buf_2
xsampleb SAMPLE VSS VSS VDD VDD sampleb_buf sky130_fd_sc_hd__inv_2
xswitchp VDD VSS VINP TOPP sample_buf sampleb_buf sar9_bootsw
xswitchn VDD VSS VINN TOPN sample_buf sampleb_buf sar9_bootsw

* REFERENCE
* SELL picks VREFL for the drivers' rail at +3 and +9 dB
xsell SELL VSS VSS VDD VDD sell_buf sky130_fd_sc_hd__buf_2
xrefmux VDD VSS VREF VREFL vrefd sell_buf sar9_refmux
xdecap vrefd VSS sar9_decap

* ARRAY A
xdac TOPP TOPN bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 VSS sar9_cdac
xdriverp VDD vrefd VSS gp14 gp13 gp12 gp11 gp10 gp9 gp8 gp7 gp6 gp5 gp4 gp3 gp2 gp1 bp14 bp13 bp12 bp11 bp10 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 sar9_drv
xdrivern VDD vrefd VSS gn14 gn13 gn12 gn11 gn10 gn9 gn8 gn7 gn6 gn5 gn4 gn3 gn2 gn1 bn14 bn13 bn12 bn11 bn10 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 sar9_drv

* ARRAY B
* Switches with array A at 0 and +3 dB and holds its sampling state at +6 and +9 dB
xdacb TOPP TOPN bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 VSS sar9_cdacb
xdriverpb VDD vrefd VSS gpb14 gpb13 gpb12 gpb11 gpb10 gpb9 gpb8 gpb7 gpb6 gpb5 gpb4 gpb3 gpb2 gpb1 bpb14 bpb13 bpb12 bpb11 bpb10 bpb9 bpb8 bpb7 bpb6 bpb5 bpb4 bpb3 bpb2 bpb1 sar9_drv
xdrivernb VDD vrefd VSS gnb14 gnb13 gnb12 gnb11 gnb10 gnb9 gnb8 gnb7 gnb6 gnb5 gnb4 gnb3 gnb2 gnb1 bnb14 bnb13 bnb12 bnb11 bnb10 bnb9 bnb8 bnb7 bnb6 bnb5 bnb4 bnb3 bnb2 bnb1 sar9_drv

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

* ARRAY B DRIVER GATES
* The same cells as array A, line by line
xbufpb14 DPB14 VSS VSS VDD VDD gpb14 sky130_fd_sc_hd__buf_12
xbufpb13 DPB13 VSS VSS VDD VDD gpb13 sky130_fd_sc_hd__bufinv_16
xbufpb12 DPB12 VSS VSS VDD VDD gpb12 sky130_fd_sc_hd__buf_8
xbufpb11 DPB11 VSS VSS VDD VDD gpb11 sky130_fd_sc_hd__bufinv_8
xbufpb10 DPB10 VSS VSS VDD VDD gpb10 sky130_fd_sc_hd__buf_4
xbufpb9 DPB9 VSS VSS VDD VDD gpb9 sky130_fd_sc_hd__bufinv_8
xbufpb8 DPB8 VSS VSS VDD VDD gpb8 sky130_fd_sc_hd__buf_2
xbufpb7 DPB7 VSS VSS VDD VDD gpb7 sky130_fd_sc_hd__inv_2
xbufpb6 DPB6 VSS VSS VDD VDD gpb6 sky130_fd_sc_hd__buf_1
xbufpb5 DPB5 VSS VSS VDD VDD gpb5 sky130_fd_sc_hd__inv_1
xbufpb4 DPB4 VSS VSS VDD VDD gpb4 sky130_fd_sc_hd__buf_1
xbufpb3 DPB3 VSS VSS VDD VDD gpb3 sky130_fd_sc_hd__inv_1
xbufpb2 DPB2 VSS VSS VDD VDD gpb2 sky130_fd_sc_hd__buf_1
xbufpb1 DPB1 VSS VSS VDD VDD gpb1 sky130_fd_sc_hd__buf_1
xbufnb14 DNB14 VSS VSS VDD VDD gnb14 sky130_fd_sc_hd__buf_12
xbufnb13 DNB13 VSS VSS VDD VDD gnb13 sky130_fd_sc_hd__bufinv_16
xbufnb12 DNB12 VSS VSS VDD VDD gnb12 sky130_fd_sc_hd__buf_8
xbufnb11 DNB11 VSS VSS VDD VDD gnb11 sky130_fd_sc_hd__bufinv_8
xbufnb10 DNB10 VSS VSS VDD VDD gnb10 sky130_fd_sc_hd__buf_4
xbufnb9 DNB9 VSS VSS VDD VDD gnb9 sky130_fd_sc_hd__bufinv_8
xbufnb8 DNB8 VSS VSS VDD VDD gnb8 sky130_fd_sc_hd__buf_2
xbufnb7 DNB7 VSS VSS VDD VDD gnb7 sky130_fd_sc_hd__inv_2
xbufnb6 DNB6 VSS VSS VDD VDD gnb6 sky130_fd_sc_hd__buf_1
xbufnb5 DNB5 VSS VSS VDD VDD gnb5 sky130_fd_sc_hd__inv_1
xbufnb4 DNB4 VSS VSS VDD VDD gnb4 sky130_fd_sc_hd__buf_1
xbufnb3 DNB3 VSS VSS VDD VDD gnb3 sky130_fd_sc_hd__inv_1
xbufnb2 DNB2 VSS VSS VDD VDD gnb2 sky130_fd_sc_hd__buf_1
xbufnb1 DNB1 VSS VSS VDD VDD gnb1 sky130_fd_sc_hd__buf_1

* COMPARATOR
xcomp VDD VSS CLKC TOPP TOPN decide_p decide_n sar9_comp
xoutp decide_p VSS VSS VDD VDD OUTP sky130_fd_sc_hd__buf_4
xoutn decide_n VSS VSS VDD VDD OUTN sky130_fd_sc_hd__buf_4

.ends sar9_analog
