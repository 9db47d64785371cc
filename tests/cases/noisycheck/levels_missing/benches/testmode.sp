* a testmode deck without its level
.param f0=2.44e9 nlead=10 nset=300 nwin=40
