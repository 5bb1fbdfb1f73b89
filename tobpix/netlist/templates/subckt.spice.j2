* {{ name }}: schematic netlist written by tobpix.netlist from the block topology ({{ kit }})
.subckt {{ name }} {{ ports | join(' ') }}
{% for device in devices -%}
X{{ device.name }} {{ device.pins | join(' ') }} {{ device.model }} {{ device.parameters }}
{% endfor -%}
.ends {{ name }}
