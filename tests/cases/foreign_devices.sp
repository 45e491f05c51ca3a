* Test input: instances outside the IP's device set, each of which the device test must report
.subckt bad a b vdd vss
xrst a vss vss rhigh w=1u l=9.25u $ a resistor type that the requirements exclude
xflop a b vdd vss sg13g2_nocell_1 $ no such kit standard cell
rideal a b 10k $ an ideal resistor
cbig a vss 1p $ a lumped capacitor too large for a wire estimate
mplain d g s b nmos w=1u l=1u $ a plain MOS model
.include other.sp
.ends bad
