* unit counts of the bias cell, typed out by xschem/bias_sch.py from design/currents.json
.param nref=5 n1=36 n2=16 n3=16 n4=16 n5=16
.csparam nref={nref}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
.csparam n4={n4}
.csparam n5={n5}
