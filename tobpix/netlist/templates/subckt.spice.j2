* {{ name }}: schematic netlist written by tobpix.netlist from the block topology ({{ kit }})
.subckt {{ name }} {{ ports | join(' ') }}
{% for line in devices -%}
{{ line }}
{% endfor -%}
.ends {{ name }}
