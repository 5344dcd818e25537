# Comparisons in ngspice control lines

The first versions of the droop, dip and brown-out decks stopped with "ambiguous output redirect". In a `let` line ngspice reads `>` and `<` as output redirection, not as comparisons. The decks now use the operators `gt` and `lt`.
