sar9 DAC weight sum and top-plate parasitic, both extracted arrays with the switch and comparator

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vref vref 0 {vref}

* LOADED TOPS
* Arrays A and B, one switch on each top and the comparator, as the converter
* loads the tops. The switch is open and the comparator in reset, the state at
* each sampling and decision instant. Every bottom plate is held, and the tops
* are driven in antiphase as the split DAC moves them, so the coupling between
* TOPP and TOPN counts twice. The route from A to B is not in this bench.
Vtop_loaded top_loaded 0 DC {vcm} AC 1
Vtopn_loaded topn_loaded 0 DC {vcm} AC -1
Xloaded_a top_loaded topn_loaded vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac
Xloaded_b top_loaded topn_loaded vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdacb
Rinp inp vcm 100
Rinn inn vcm 100
Xswp vdd 0 inp top_loaded 0 vdd sar9_bootsw
Xswn vdd 0 inn topn_loaded 0 vdd sar9_bootsw
Xcomp vdd 0 0 top_loaded topn_loaded outp outn sar9_comp
Cloadp outp 0 2f
Cloadn outn 0 2f

* EACH ARRAY ALONE, TOP DRIVEN
Vtop_alone_a top_alone_a 0 DC {vcm} AC 1
Valone_n_a topn_alone_a 0 {vcm}
Xalone_a top_alone_a topn_alone_a vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac
Vtop_alone_b top_alone_b 0 DC {vcm} AC 1
Valone_n_b topn_alone_b 0 {vcm}
Xalone_b top_alone_b topn_alone_b vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdacb

* EACH ARRAY ALONE, BOTTOM PLATES DRIVEN
* Every line moves together, so the top current is the sum of the weights.
Vtop_weights_a top_weights_a 0 {vcm}
Vweights_n_a topn_weights_a 0 {vcm}
Vbottom_a bottom_a 0 DC 0 AC 1
Xweights_a top_weights_a topn_weights_a bottom_a bottom_a bottom_a bottom_a bottom_a bottom_a bottom_a
+ bottom_a bottom_a bottom_a bottom_a bottom_a bottom_a bottom_a
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac
Vtop_weights_b top_weights_b 0 {vcm}
Vweights_n_b topn_weights_b 0 {vcm}
Vbottom_b bottom_b 0 DC 0 AC 1
Xweights_b top_weights_b topn_weights_b bottom_b bottom_b bottom_b bottom_b bottom_b bottom_b bottom_b
+ bottom_b bottom_b bottom_b bottom_b bottom_b bottom_b bottom_b
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdacb

* ONE UNIT OF EACH ARRAY, KIT MODEL
Vunit_a unit_a 0 DC 0 AC 1
Xunit_a unit_a 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
Vunit_b unit_b 0 DC 0 AC 1
Xunit_b unit_b 0 sky130_fd_pr__cap_mim_m3_1 W=2.95 L=2.95 MF=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ct = abs(imag(vtop_loaded#branch))/omega
let ct_alone_a = abs(imag(vtop_alone_a#branch))/omega
let ct_alone_b = abs(imag(vtop_alone_b#branch))/omega
let weights_a = abs(imag(vtop_weights_a#branch))/omega
let weights_b = abs(imag(vtop_weights_b#branch))/omega

* Both arrays switch at 0 and +3 dB, so the span is set by their sum.
let cu_ratio = 256/255*(weights_a + weights_b)/ct
let cp_ff = (ct - weights_a - weights_b)*1e15
let cp_array_a_ff = (ct_alone_a - weights_a)*1e15
let cp_array_b_ff = (ct_alone_b - weights_b)*1e15
let unit_a_ff = weights_a/255*1e15
let unit_b_ff = weights_b/255*1e15
let unit_ratio_b = weights_b/weights_a
let model_unit_a_ff = abs(imag(vunit_a#branch))/omega*1e15
let model_unit_b_ff = abs(imag(vunit_b#branch))/omega*1e15
echo "cu_ratio = $&cu_ratio"
echo "cp_ff = $&cp_ff"
echo "cp_array_a_ff = $&cp_array_a_ff"
echo "cp_array_b_ff = $&cp_array_b_ff"
echo "unit_a_ff = $&unit_a_ff"
echo "unit_b_ff = $&unit_b_ff"
echo "unit_ratio_b = $&unit_ratio_b"
echo "model_unit_a_ff = $&model_unit_a_ff"
echo "model_unit_b_ff = $&model_unit_b_ff"

* TOPN HELD
* The same tops with TOPN at AC ground give the coupling between them.
alter @vtopn_loaded[acmag] = 0
ac lin 1 1meg 1meg
let ct_held = abs(imag(vtop_loaded#branch))/(2*pi*1e6)
let cp_tops_ff = (ac1.ct - ct_held)*1e15
echo "cp_tops_ff = $&cp_tops_ff"
.endc
.end
