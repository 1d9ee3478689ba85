* lab 4: .noise at the static bias point, and the transimpedance from each device's noise current to the output
.include corners/{{ corner }}.spice
{% if models %}.include {{ models }}/ubrio_inductor.lib
{% endif %}.include {{ circuit }}
{% for d in devices %}Iz_{{ d.key }} {{ d.n1 }} {{ d.n2 }} 0 ac 0
{% endfor %}
.control
set num_threads=1
set width=300
{{ bias }}
op
wrdata op.txt {{ op_vectors }}
noise {{ out }} {{ src }} dec {{ ppd }} {{ f_lo }} {{ f_hi }} 1
setplot noise1
wrdata noise.txt onoise_spectrum {% for d in devices %}{{ d.noise }} {% endfor %}
alter {{ src }} acmag=0
{% for d in devices %}alter Iz_{{ d.key }} acmag=1
ac dec {{ ppd }} {{ f_lo }} {{ f_hi }}
wrdata z_{{ d.key }}.txt mag({{ out }})
alter Iz_{{ d.key }} acmag=0
{% endfor %}
.endc
.end
