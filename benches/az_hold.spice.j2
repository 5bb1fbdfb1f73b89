* az_hold: hold of AZG and PBIAS after auto-zero release, {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C), G = {{ g }} V, PBD = {{ pbd }} V, AZ edge {{ edge | number }} s
{{ library }}
.option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1
.temp {{ temp }}

* auto-zero devices of {{ cluster }} and {{ column }}
{% for line in devices -%}
{{ line }}
{% endfor %}
* held nets
Vvss VSS 0 0
Vvddpix VDDPIX 0 {{ vdd }}
Vg G 0 {{ g }}
Vpbd PBD 0 {{ pbd }}
Vbus BUS 0 {{ bus }}
Vvnw VNW 0 {{ bus }}
Vvcom VCOM 0 {{ vcom }}
Vtail TAIL 0 {{ tail }}
Vn1 N1 0 {{ n1 }}

* auto-zero high, then released
Vaz AZ 0 pwl(0 {{ vdd }} {{ release | number }} {{ vdd }} {{ (release + edge) | number }} 0)

.control
save v(AZG) v(PBIAS)
tran {{ step | number }} {{ (stop + 20 * step) | number }}

* Read against the held levels in uV: meas keeps seven digits, a microvolt at 1 V.
let azg_uv = 1e6 * (v(AZG) - {{ vcom }})
let pbias_uv = 1e6 * (v(PBIAS) - {{ g }})
meas tran azg_held find azg_uv at={{ (release - step) | number }}
meas tran azg_start find azg_uv at={{ start | number }}
meas tran azg_stop find azg_uv at={{ stop | number }}
meas tran pb_held find pbias_uv at={{ (release - step) | number }}
meas tran pb_start find pbias_uv at={{ start | number }}
meas tran pb_stop find pbias_uv at={{ stop | number }}

let az_kick_mv = (azg_start - azg_held) / 1000
let pb_kick_mv = (pb_start - pb_held) / 1000
let az_drift_mv = (azg_stop - azg_start) / 1000
let pb_drift_mv = (pb_stop - pb_start) / 1000
print az_kick_mv
print pb_kick_mv
print az_drift_mv
print pb_drift_mv
.endc
.end
