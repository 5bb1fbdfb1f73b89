* az_bias: load gate level at auto-zero and the balance's sensitivity to PBIAS and AZG, {{ corner }} ({{ process }}, {{ vdd }} V, {{ temp }} C)
{{ library }}
.option gmin=1e-18 abstol=1e-18 reltol=1e-6 seed=1
.temp {{ temp }}

* bias mirrors and reference half of {{ column }}
{% for line in reference -%}
{{ line }}
{% endfor %}
* gain-stage half of {{ cluster }}
{% for line in half -%}
{{ line }}
{% endfor %}
* supplies and references
Vvdd VDD 0 {{ vdd }}
Vvddpix VDDPIX 0 {{ vdd }}
Vvss VSS 0 0
Vvcom VCOM 0 {{ vcom }}
Iiref VDD IREF {{ iref | number }}

* M1's gate at VCOM, PBIAS riding on PBD as the column's capacitor holds it, G held
Vazg AZG 0 dc {{ vcom }} ac 0
Epbias PBIAS_HELD 0 PBD 0 1
Vpbias PBIAS PBIAS_HELD dc 0 ac 0
Vg G 0 dc {{ vcom }}

.control
op
let level = v(PBD)
alter vg dc = level
op
let pbias_v = v(PBIAS)
let balance_fa = 1e15 * i(Vg)
print pbias_v
print balance_fa
alter vpbias acmag = 1
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let load_ns = -1e9 * real(i(Vg))
print load_ns
alter vpbias acmag = 0
alter vazg acmag = 1
ac lin 1 {{ frequency | number }} {{ frequency | number }}
let input_ns = -1e9 * real(i(Vg))
print input_ns
.endc
.end
