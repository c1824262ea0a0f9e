* ifcard {title}
{models}
.include {netlist}
.temp {temp}
.option {options}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* INPUTS, DRIVEN BY THE LIBRARY'S RAMP; EACH POINT ALTERS THEM
{sources}

{instance}

* LOADS
{loads}

.save {saves}
.end
