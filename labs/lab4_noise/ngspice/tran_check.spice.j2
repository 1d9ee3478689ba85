* lab 4: the same bias with trnoise current sources standing for the device noise (devices are noiseless in .tran)
.include corners/{{ corner }}.spice
{% if models %}.include {{ models }}/ubrio_inductor.lib
{% endif %}.include {{ circuit }}
{% for d in devices %}In_{{ d.key }} {{ d.n1 }} {{ d.n2 }} dc 0 trnoise({{ '%.6e' % d.na }} {{ nt }} {{ 1 if d.namp > 0 else 0 }} {{ '%.6e' % d.namp }})
{% endfor %}
.options interp
.control
set num_threads=1
set width=300
setseed {{ seed }}
{{ bias }}
tran {{ nt }} {{ t_stop }}
linearize {{ out }}
wrdata tran.txt {{ out }}
.endc
.end
