{# Stacked waveforms of one transient in ImageMagick's drawing language (MVG): one lane per net, time
   along x, a dashed mark at each planned input step. #}
viewbox 0 0 {{ width }} {{ height }}
font 'DejaVu-Sans'
fill white
rectangle 0,0 {{ width }},{{ height }}
font-size 14
fill black
text {{ left }},18 '{{ title }}'
push graphic-context
stroke-dasharray 3 3
stroke '#cccccc'
{% for m in marks %}
line {{ '%.1f' % m.x }},{{ top }} {{ '%.1f' % m.x }},{{ height - bottom }}
{% endfor %}
pop graphic-context
stroke none
fill '#666666'
font-size 9
{% for m in marks %}
text {{ '%.1f' % (m.x + 2) }},{{ height - bottom + 12 + 10 * (loop.index % 2) }} '{{ m.label }}'
{% endfor %}
fill black
font-size 12
{% for lane in lanes %}
text 4,{{ '%.1f' % lane.mid }} '{{ lane.name }}'
{% endfor %}
fill none
stroke-width 1.2
{% for lane in lanes %}
stroke '#eeeeee'
line {{ left }},{{ '%.1f' % lane.base }} {{ width - right }},{{ '%.1f' % lane.base }}
stroke '{{ lane.colour }}'
polyline {{ lane.points }}
{% endfor %}
stroke none
fill black
font-size 10
{% for t in ticks %}
text {{ '%.1f' % (t.x - 20) }},{{ height - 4 }} '{{ t.label }}'
{% endfor %}
