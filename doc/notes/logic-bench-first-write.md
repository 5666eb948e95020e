# logic: first CTRL write of a case lost

The first bench run locked at N = 14 in every case that wrote another N, so 11 search cases picked the band for 14. The bench wrote CTRL on the first configuration clock after rst_n rose, while the register block's reset synchroniser still held it in reset for two more clocks.

The bench now waits 200 ns after reset before its first access. A register bus must likewise leave two configuration clocks after reset before its first write.
