{#- spice_primitive keeps a parent netlist to the instance line, because each
    cell has a netlist of its own under netlist/ that is included beside it -#}
* {{ generated }}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
{% set bottom = 20 * ((ports | length + 1) // 2) - 10 %}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 {{ bottom }} {}
L 4 60 {{ bottom }} -60 {{ bottom }} {}
L 4 -60 {{ bottom }} -60 -30 {}
{% for name, x, y in symbol_pins(cell) %}
{% if x < 0 %}
B 5 -82.5 {{ y - 2.5 }} -77.5 {{ y + 2.5 }} {name={{ name }} dir=inout}
L 4 -80 {{ y }} -60 {{ y }} {}
T {{ '{' }}{{ name }}{{ '}' }} -55 {{ y - 6 }} 0 0 0.2 0.2 {}
{% else %}
B 5 77.5 {{ y - 2.5 }} 82.5 {{ y + 2.5 }} {name={{ name }} dir=inout}
L 4 60 {{ y }} 80 {{ y }} {}
T {{ '{' }}{{ name }}{{ '}' }} 55 {{ y - 6 }} 0 1 0.2 0.2 {}
{% endif %}
{% endfor %}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 {{ bottom + 5 }} 0 0 0.2 0.2 {hcenter=true}
