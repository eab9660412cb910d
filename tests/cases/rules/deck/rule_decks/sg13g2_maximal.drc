# Synthetic maximal deck for the rule table tests

Activ.width(0.15.um).output("Act.a", "Min. Activ width = 0.15")
Activ.drc(width < 0.23.um).output("Act.c", "Min. Activ drain/source extension = 0.23")
Activ.area(0.122).output("Act.d", "Min. Activ area (µm²) = 0.122")
Cont.space(0.18.um).output("Cnt.b", "Cont space from the maximal deck = 0.18")
[ a, b ].each { |result| result.output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18") }
Cont.not_inside(Activ).output("Cnt.g", "Cont must be within Activ or GatPoly")
def output(*args)
end
Metal2.enclosing(Via1, 0.05.um).output("M2.c1", "Min. Metal2 endcap enclosure of Via1 = 0.05")
Metal3.enclosing(Via2, 0.05.um).output("M3.c1", "Min. Metal3 endcap enclosure of Via2 = 0.05")
Metal4.enclosing(Via3, 0.05.um).output("M4.c1", "Min. Metal4 endcap enclosure of Via3 = 0.05")
