* ifcard {title}
{models}
.temp {temp}
.option reltol=1e-6 abstol=1e-16 vntol=1e-9

* NMOS bias; PMOS nodes mirror them
vdn dn 0 0
vgn gn 0 0
vbn bn 0 0
vjn jn 0 0
edp dp 0 dn 0 -1
egp gp 0 gn 0 -1
ebp bp 0 bn 0 -1
ejp jp 0 jn 0 -1

{instances}
{saves}
.end
