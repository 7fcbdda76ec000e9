* amp_core: residue amplifier with its constant-gm bias

.include resamp.spice
.include cgm_bias.spice

.subckt amp_core INP INN OUTP OUTN FBP FBN AMPEN RESRST VDDA VSS
XAMP INP INN OUTP OUTN FBP FBN VBP AMPEN RESRST VDDA VSS resamp
XBIAS VBP VDDA VSS cgm_bias
.ends amp_core
