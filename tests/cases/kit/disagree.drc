# Act.c differs from the kit's rule values by one grid step
-> do
    Activ.ext_width(0.23.um)
end.().output("Act.c", "Min. Activ drain/source extension = 0.235")
