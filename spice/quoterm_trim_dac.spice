* quoterm trim DAC (placeholder, being replaced)
.subckt quoterm_trim_dac o2p o2n trim0 trim1 trim2 trim3 trim4 vbn vdd vss
XR1 o2p o2n vss rhigh w=1u l=700u
.ends quoterm_trim_dac
