* OVERT VOUT clamp
.include clamp_amp.spice
.include clamp_stack.spice

.subckt clamp VOUT VREF VSS
xamp VOUT VREF MID GATE VSS clamp_amp
xstack VOUT GATE MID VSS clamp_stack
.ends clamp
