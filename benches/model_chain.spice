* ---------------------------------------------------------------------
* model_chain.spice  behavioural filter between the chain's driver and load
* ---------------------------------------------------------------------
* The driver, static trim code and SAR load of chain.spice around
* biquad_model. The deck supplies the .model cards of the fit.

.include ../model/biquad_model.spice
.include drive.spice

Xdut inp inn outp outn vcm tr0 tr1 tr2 sample avdd avdd 0 biquad_model
