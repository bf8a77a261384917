adc_dc: whole ADC on transistors, four DC inputs, Nyquist mode, nominal trim
* Four conversions at the centres of codes 64, 320, 703 and 960 (benches/adc_codes.inc). The post step decodes the
* codes at each EOC and fits a line (offset and gain removed); power from the supply current over the four frames,
* plus the sequencer's budget until its routed figure exists.
.param trim_code = 8
.csparam seq_uw = 20
.include $ROOT/benches/adc_codes.inc
.end
