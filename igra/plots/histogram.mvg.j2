{# One error histogram as bars, in ImageMagick's drawing language (MVG). #}
viewbox 0 0 {{ width }} {{ height }}
font 'DejaVu-Sans'
fill white
rectangle 0,0 {{ width }},{{ height }}
fill black
font-size 14
text 20,22 '{{ title }}'
font-size 11
{% for b in bars %}
fill '#1f4e9c'
rectangle {{ '%.1f' % b.x0 }},{{ '%.1f' % b.y }} {{ '%.1f' % b.x1 }},{{ base }}
fill black
text {{ '%.1f' % b.x0 }},{{ base + 16 }} '{{ b.label }}'
text {{ '%.1f' % b.x0 }},{{ '%.1f' % (b.y - 4) }} '{{ b.count }}'
{% endfor %}
