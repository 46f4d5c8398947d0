* {{ generated }}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
{% set left = ports[:(ports | length + 1) // 2] %}
{% set right = ports[(ports | length + 1) // 2:] %}
{% set bottom = 20 * (left | length) - 10 %}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 {{ bottom }} {}
L 4 60 {{ bottom }} -60 {{ bottom }} {}
L 4 -60 {{ bottom }} -60 -30 {}
{% for name in left %}
{% set y = -10 + 20 * loop.index0 %}
B 5 -82.5 {{ y - 2.5 }} -77.5 {{ y + 2.5 }} {name={{ name }} dir=inout}
L 4 -80 {{ y }} -60 {{ y }} {}
T {{ '{' }}{{ name }}{{ '}' }} -55 {{ y - 6 }} 0 0 0.2 0.2 {}
{% endfor %}
{% for name in right %}
{% set y = -10 + 20 * loop.index0 %}
B 5 77.5 {{ y - 2.5 }} 82.5 {{ y + 2.5 }} {name={{ name }} dir=inout}
L 4 60 {{ y }} 80 {{ y }} {}
T {{ '{' }}{{ name }}{{ '}' }} 55 {{ y - 6 }} 0 1 0.2 0.2 {}
{% endfor %}
T {@symname} 0 -50 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 {{ bottom + 5 }} 0 0 0.2 0.2 {hcenter=true}
