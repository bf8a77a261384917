* adc_core: the analog core of the laith-residue SAR ADC, the five analog
* blocks wired as in architecture.md ("Signal path and levels").
* Ports: VIN (0.25..0.85 V), VREFM (0.55 V), VREFN (0.25 V) from the bench
* reference; phases P1..PF and STROBE from the sequencer (0/VDD); TRIM3..0
* (static, 0/VDD); Q the comparator decision (1: VOP > VREFM); VDD, VSS.
* Internal nodes: A and B (C2's plates), C1T (C1's top), VG (virtual
* ground), F (CF's output plate), VOP (op-amp output), VBN (bias).
* The residue left on CF is carried into the next conversion when the
* sequencer runs MODE = 1 (phiF open in the sampling slot keeps CF's charge).
.subckt adc_core VIN VREFM VREFN P1 P2 P3 P4 P6 PM PR PF STROBE
+ TRIM3 TRIM2 TRIM1 TRIM0 Q VDD VSS
xsw   VIN VREFM VREFN A B C1T VG F VOP P1 P2 P3 P4 P6 PM PR PF VDD VSS switches
xdac  C1T A B VG F VREFN TRIM3 TRIM2 TRIM1 TRIM0 VDD VSS dac
xamp  VREFM VG VOP VBN VDD VSS opamp
xbias VBN VDD VSS bias
xcmp  VOP VREFM STROBE Q VDD VSS comparator
.ends adc_core
