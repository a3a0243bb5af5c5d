* only a capacitor
C1 A B 1f
