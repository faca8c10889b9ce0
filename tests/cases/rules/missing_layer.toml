kit = "ihp-sg13g2"

[source]
values = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
deck = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
layers = "libs.tech/klayout/tech/sg13g2.lyp"
tech_lef = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

[layer]
activ = "Activ.nothing"

[rule.grid]
key = "grid"
cite = "SG13G2 Layout Rules, section 3.1 Grid Rules"

[rule.activ_extension]
key = "Act_c"
deck = "Act.c"
cite = "SG13G2 Layout Rules, section 5.5 Activ, Act.c"

[pitch]
metal1 = "Metal1"
