# Ring: the frequency at fine codes 64 and up settled for 20 cycles after the start

- What failed: the first 7-bit ring with complementary steering gates (schematic, tt, band 3,
  scratch runs of the tune deck, 2026-12-19) measured 2.8650 GHz at fine 63 and 2.8648 GHz at
  fine 64 over 4.5 ns transients: the top bit's carry fell by 0.2 MHz where one LSB is about
  5.5 MHz. With 6 ns and 8 ns transients the same step came out +1.9 and +4.7 MHz: the
  cycle-to-cycle frequency of every code with f6 = 1 crept up for about 20 cycles after the
  kick (3.209 to 3.237 GHz at fine 126), while codes below 64 settled within 3 cycles.
- Cause: each steering gate line (fjp, fjn) is shared by the four stages, 4 x 2^j switch gates,
  256 for bit 6, and its driver was a minimum hv CMOS inverter (PMOS w=1u). When the ring
  starts, the tail nodes' average voltage moves by 10 to 40 mV, and through the switches'
  channel capacitance it pushed the conducting bit-6 gate line 50 to 60 mV above vddh; the weak
  driver took about 5 ns to pull it back, and the ring's frequency followed the line.
- Fix: the inverters of bits 4, 5 and 6 are 2, 4 and 8 times wider (bit 6: PMOS 8u, NMOS 4u):
  the gate lines settle within 1 ns and every code's frequency within 4 cycles (63 to 64:
  2.8653 to 2.8708 GHz). With 10 pF on every gate line (a scratch check of the cause) the
  settling was the same.
