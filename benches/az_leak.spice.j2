* az_leak: junction current and capacitance of PBIAS held at {{ pbias | number }} V after release, {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C), G = {{ g }} V, PBD = {{ pbd }} V
{{ library }}
.option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1
.temp {{ temp }}

* auto-zero devices of {{ cluster }} and {{ column }}
{% for line in devices -%}
{{ line }}
{% endfor %}
* ammeters on the PBIAS drains of SAZG and SAZN
Vsazg PBIAS PBIAS_SAZG 0
Vsazn PBIAS PBIAS_SAZN 0

* held nets, auto-zero released
* AZG is held too: left floating, it stalls the operating point at the cold corners
Vvss VSS 0 0
Vvddpix VDDPIX 0 {{ vdd }}
Vg G 0 {{ g }}
Vpbd PBD 0 {{ pbd }}
Vbus BUS 0 {{ bus }}
Vvnw VNW 0 {{ bus }}
Vvcom VCOM 0 {{ vcom }}
Vtail TAIL 0 {{ tail }}
Vn1 N1 0 {{ n1 }}
Vaz AZ 0 0
Vazg AZG 0 {{ vcom }}
Vpb PBIAS 0 dc {{ pbias | number }} ac 1

.control
op
let pb_leak_fa = 1e15 * i(Vpb)
let sazg_leak_fa = -1e15 * i(Vsazg)
let sazn_leak_fa = -1e15 * i(Vsazn)
print pb_leak_fa
print sazg_leak_fa
print sazn_leak_fa
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let pb_cap_ff = 1e15 * imag(-i(Vpb)) / (2 * pi * {{ frequency | number }})
print pb_cap_ff
.endc
.end
