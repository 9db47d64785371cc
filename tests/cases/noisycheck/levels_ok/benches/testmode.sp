* a testmode deck's tone parameters
.param f0=2.44e9 nlead=10 nset=300 nwin=40 ainj=0.3
