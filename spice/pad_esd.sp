.subckt pad_esd pad vss
cesd pad vss {200f*cpass}                              ; pad and ESD clamp
.ends
