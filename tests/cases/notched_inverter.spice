* An inverter whose output comes back high between 0.65 and 0.75 V on its input
.subckt notched_inverter y a vdd vss
bout drive vss v = v(a) < 0.6 ? v(vdd) : (v(a) < 0.65 ? 0 : (v(a) < 0.75 ? v(vdd) : 0))
rout drive y 1k
.ends
