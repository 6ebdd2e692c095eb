* garbled
C0 xp vss twof
