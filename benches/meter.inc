* TESTER'S METER
Rmdet vdet 0 10meg
Cmdet vdet 0 20p
Rmref vdetref 0 10meg
Cmref vdetref 0 20p
