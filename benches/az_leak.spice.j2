* az_leak: leakage and capacitance of the auto-zero node AZG held {{ bias_mv | number }} mV from G, {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C), G = {{ g }} V
{{ library }}
.option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1
.temp {{ temp }}

* auto-zero path of {{ cell }}
{% for line in devices -%}
{{ line }}
{% endfor %}
* held nets, auto-zero released
Vvss VSS 0 0
Vvddpix VDDPIX 0 {{ vdd }}
Vg G 0 {{ g }}
Vbus BUS 0 {{ bus }}
Vvnw VNW 0 {{ bus }}
Vvcom VCOM 0 {{ vcom }}
Vtail TAIL 0 {{ tail }}
Vn1 N1 0 {{ n1 }}
Vaz AZ 0 0
Vazg AZG 0 dc {{ (g + bias_mv / 1000) | number }} ac 1

.control
op
let az_leak_fa = -1e15 * i(Vazg)
print az_leak_fa
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let az_cap_ff = 1e15 * imag(-i(Vazg)) / (2 * pi * {{ frequency | number }})
print az_cap_ff
.endc
.end
