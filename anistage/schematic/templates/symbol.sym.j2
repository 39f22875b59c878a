v {{ '{' }}{{ version }} * {{ banner }}{{ '}' }}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 {{ -height / 2 }} 80 {{ -height / 2 }} {}
L 4 -80 {{ height / 2 }} 80 {{ height / 2 }} {}
L 4 -80 {{ -height / 2 }} -80 {{ height / 2 }} {}
L 4 80 {{ -height / 2 }} 80 {{ height / 2 }} {}
{% for pin in pins %}
L 4 {{ pin.x }} {{ pin.y }} {{ -80 if pin.x < 0 else 80 }} {{ pin.y }} {}
B 5 {{ pin.x - 2.5 }} {{ pin.y - 2.5 }} {{ pin.x + 2.5 }} {{ pin.y + 2.5 }} {name={{ pin.name }} dir={{ pin.direction }}}
T {{ '{' }}{{ pin.name }}{{ '}' }} {{ -75 if pin.x < 0 else 75 }} {{ pin.y - 5 }} 0 {{ 0 if pin.x < 0 else 1 }} 0.15 0.15 {}
{% endfor %}
T {@symname} -60 {{ -height / 2 - 25 }} 0 0 0.25 0.25 {}
T {@name} -60 {{ height / 2 + 5 }} 0 0 0.2 0.2 {}
