* The tester's meter on vdet and vdetref (architecture, test condition): 10 Mohm with 20 pF on each.
Rmdet vdet 0 10meg
Cmdet vdet 0 20p
Rmref vdetref 0 10meg
Cmref vdetref 0 20p
