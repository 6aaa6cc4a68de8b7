* quoterm top level
.subckt quoterm inp inn outp outn ibias pd trim0 trim1 trim2 trim3 trim4 vdd vss
XBIAS ibias vbn vbc pd vdd vss quoterm_bias
XIN inp inn o1p o1n vctl vbn pd vdd vss quoterm_input_stage
XCMFB o1p o1n vctl vbn pd vdd vss quoterm_cmfb
XGAIN o1p o1n o2p o2n vbn vdd vss quoterm_gain_stage
XDAC o1p o1n trim0 trim1 trim2 trim3 trim4 vbn vbc pd vdd vss quoterm_trim_dac
XOUT o2p o2n outp outn vbn vdd vss quoterm_output_stage
.ends quoterm
