* FRAME-NULL model bench: residual offset and droop after one real sample
* measure.model adds the models and the cells above these lines.
.include $ROOT/spice/channel.spice
.include $ROOT/benches/supply.spice
.include $ROOT/benches/sampled.spice

* 10 mV of differential DC at the input through the sample, S_IN opens at 1.08 us and S_OUT at 1.14 us
.param vcm_in=0.9
xreal inp inn outp outn iref vdd vdd_logic sampled_channel
ireference vdd iref dc 10u
rsource_p srcp inp 500 noisy=0
rsource_n srcn inn 500 noisy=0
cadc_p outp 0 1p
cadc_n outn 0 1p
vsource_p srcp 0 dc {vcm_in + 5m}
vsource_n srcn 0 dc {vcm_in - 5m}

.control
save v(outp) v(outn) v(xreal.xdut.gp) v(xreal.xdut.gn) v(xreal.xdut.vgb)
tran 5n 4.2u 0 5n
let output = v(outp) - v(outn)
let gate_p = v(xreal.xdut.gp) - v(xreal.xdut.vgb)
let gate_n = v(xreal.xdut.gn) - v(xreal.xdut.vgb)
wrdata hold.txt output gate_p gate_n
.endc
.end
