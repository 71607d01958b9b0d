* unit counts of the bias cell, typed out by xschem/bias_sch.py from design/currents.json
.param nref=5 n1=20 n2=20 n3=20 n4=20 n5=20
.csparam nref={nref}
.csparam n1={n1}
.csparam n2={n2}
.csparam n3={n3}
.csparam n4={n4}
.csparam n5={n5}
