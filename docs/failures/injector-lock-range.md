# Injector: the +2 % side at slow ends in a period-two orbit

- Target: lock range at least 2.0 % on each side at slow (schematic), so that 1.5 % is left
  after extraction; the injector of 2026-12-19 gave 1.0 % above and 1.5 % below (lockrange
  bench).
- What was run (all schematic, 2026-12-20): `scripts/devsim benches/blocks/injector_pull.sp slow`,
  the main path's front at the slow presets, the reference set from the ring's free-running
  frequency (3.2401 GHz with this injector) and detuned by +2 % and -2 %, 16 reference periods
  from the start. The lockrange bench itself was started twice on this design and its draft and
  stopped both times before its first lock run: the machine's pool was full and its chain
  (about 38 CPU minutes) could not finish within the time there was.
- What failed: at +2 % (the reference above the ring) the ring holds 16 cycles in every period,
  but its phase against the reference alternates from period to period with a growing swing
  (0.887 / 0.888 UI in periods 4 and 5, 0.861 / 0.905 UI in periods 14 and 15). The lockrange
  bench judges such an orbit not locked (an equilibrium where the phase response falls more
  steeply than 2 UI per UI). So +2 % is not shown held at slow. The -2 % side held (16 cycles
  in every whole period, the phase settling without alternation to 0.137 UI).
- Cause: at this strength the realignment per reference edge overshoots near the edge of the
  range: the kick of about 210 fC moves the phase by more than the error it corrects there.
  More charge does not widen that side; a phase response that falls less steeply near its end
  (a kick that saturates more softly with the phase error) would; the second attempt below
  shows that a smaller tail alone does not.
- An earlier pull run of a draft (vtop 0.3 V lower) seemed to hold both +2 % and -2 %, but its
  reference was 200 MHz x (1 +- 0.02) while the ring ran free about 1.3 % above 3.2 GHz with
  this injector, so its true detunings were about +3.3 % and -0.7 %: those runs are not a
  lock-range figure.
- Second attempt: the same design with a 1.5 mA tail (a scratch copy of the tree, the same deck
  at slow, 2026-12-20): at +2 % the phase alternates too (0.904 / 0.865 UI in periods 10 and 11,
  0.901 / 0.860 UI in periods 14 and 15), a swing of about 0.04 UI that does not shrink. A
  quarter less charge did not remove the orbit at that detuning.
- Not fixed. Next: the lockrange bench at slow on this design (its grid and criterion give the
  range to 0.1 % and show where the +side ends), then the kick's shape rather than its size.
