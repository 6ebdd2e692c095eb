# Injector: the ib pin sat below the bandgap's compliance

- What failed: the operating point of the tune deck at tt put the injector's ib pin at 0.37 V;
  the bandgap's outputs hold their 50 uA only from 0.4 to 1.8 V.
- Cause: the mirror's diode was a wide lv NMOS (w=10u, l=0.5u) chosen for a small overdrive, so
  that the tail at the steering pair's emitters (about 0.35 V) stays saturated; its Vgs at 50 uA
  is under 0.4 V.
- Fix: a 3 kohm rppd between the pin and the diode lifts the pin by 0.15 V without moving the
  mirror's gate or its ratio.
