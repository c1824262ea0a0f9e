* ifcard {title}
{models}
.include {netlist}
.temp {temp}
.option {options}

* SUPPLIES
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0

* INPUTS; EACH TRIAL ALTERS THEIR EDGES, AND A TRIAL STARTS FROM THE OPERATING POINT WITH THE CLEAR ASSERTED
{sources}

{instance}

* LOADS
{loads}

.save {saves}
.end
