sar9 DAC array weight sum and top-plate parasitic, extracted array with its switch and comparator

* SUPPLIES
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vref vref 0 {vref}

* LOADED ARRAY
* The P top is driven and every bottom plate is held, so the source sees the
* whole top capacitance. The switch is open and the comparator in reset, the
* state at each sampling and decision instant.
Vtop_loaded top_loaded 0 DC {vcm} AC 1
Vtopn_loaded topn_loaded 0 {vcm}
Xloaded top_loaded topn_loaded vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac
Rinp inp vcm 100
Rinn inn vcm 100
Xswp vdd 0 inp top_loaded 0 vdd sar9_bootsw
Xswn vdd 0 inn topn_loaded 0 vdd sar9_bootsw
Xcomp vdd 0 0 top_loaded topn_loaded outp outn sar9_comp
Cloadp outp 0 2f
Cloadn outn 0 2f

* ARRAY ALONE, TOP DRIVEN
Vtop_alone top_alone 0 DC {vcm} AC 1
Valone_n topn_alone 0 {vcm}
Xalone top_alone topn_alone vref vref vref vref vref vref vref vref vref vref vref vref vref vref
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac

* ARRAY ALONE, BOTTOM PLATES DRIVEN
* Every line moves together, so the top current is the sum of the weights.
Vtop_weights top_weights 0 {vcm}
Vweights_n topn_weights 0 {vcm}
Vbottom bottom 0 DC 0 AC 1
Xweights top_weights topn_weights bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom bottom
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar9_cdac

* ONE UNIT OF THE KIT MODEL
Vunit unit 0 DC 0 AC 1
Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let ct = abs(imag(vtop_loaded#branch))/omega
let ct_alone = abs(imag(vtop_alone#branch))/omega
let weights = abs(imag(vtop_weights#branch))/omega
let unit = abs(imag(vunit#branch))/omega
let cu_ratio = 256/255*weights/ct
let cp_ff = (ct - weights)*1e15
let cp_array_ff = (ct_alone - weights)*1e15
let unit_ff = weights/255*1e15
let model_unit_ff = unit*1e15
echo "cu_ratio = $&cu_ratio"
echo "cp_ff = $&cp_ff"
echo "cp_array_ff = $&cp_array_ff"
echo "unit_ff = $&unit_ff"
echo "model_unit_ff = $&model_unit_ff"
.endc
.end
