-> do
    Activ.ext_width(0.23.um)
end.().output("Act.c", "Min. Activ drain/source extension = about a quarter")
