v {{ '{' }}{{ version }} * {{ banner }}{{ '}' }}
G {}
K {}
V {}
S {}
E {}
{% for port in ports %}
C {{ '{' }}{{ port.symbol }}{{ '}' }} {{ port.x }} {{ port.y }} 0 0 {name=p{{ loop.index }} lab={{ port.name }}}
{% endfor %}
{% for instance in instances %}
C {{ '{' }}{{ instance.symbol }}{{ '}' }} {{ instance.x }} {{ instance.y }} 0 0 {{ '{' }}{% for key, value in instance.params.items() %}{{ key }}={{ value | property }}{{ ' ' if not loop.last }}{% endfor %}{{ '}' }}
{% endfor %}
{% for label in labels %}
C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 0 {name=l{{ loop.index }} lab={{ label.net }}}
{% endfor %}
{% if code %}
C {code_shown.sym} -200 {{ 40 * ports | length + 200 }} 0 0 {name=control only_toplevel=false value={{ code | property }}}
{% endif %}
