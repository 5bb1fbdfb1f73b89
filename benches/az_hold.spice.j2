* az_hold: hold of the auto-zero node AZG after release, {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C), G = {{ g }} V
{{ library }}
.option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1
.temp {{ temp }}

* auto-zero path of {{ cell }}
{% for line in devices -%}
{{ line }}
{% endfor %}
* held nets
Vvss VSS 0 0
Vvddpix VDDPIX 0 {{ vdd }}
Vg G 0 {{ g }}
Vbus BUS 0 {{ bus }}
Vvnw VNW 0 {{ bus }}
Vvcom VCOM 0 {{ vcom }}
Vtail TAIL 0 {{ tail }}
Vn1 N1 0 {{ n1 }}

* auto-zero high, then released
Vaz AZ 0 pwl(0 {{ vdd }} {{ release | number }} {{ vdd }} {{ (release + edge) | number }} 0)

.control
save v(AZG) v(G)
tran {{ step | number }} {{ (stop + 20 * step) | number }}
meas tran azg_held find v(AZG) at={{ (release - step) | number }}
meas tran azg_start find v(AZG) at={{ start | number }}
meas tran azg_stop find v(AZG) at={{ stop | number }}
meas tran g_start find v(G) at={{ start | number }}
let az_kick_mv = 1000 * (azg_start - azg_held)
let az_drift_mv = 1000 * (azg_stop - azg_start)
let az_bias_mv = 1000 * (azg_start - g_start)
print az_kick_mv
print az_drift_mv
print az_bias_mv
.endc
.end
