# Logic: Icarus gave a wrong $countones of an expression

- What failed: the Gray-crossing bench reported every step of the Gray counter as more than one
  bit (2026-12-19).
- Cause: in Icarus 13, `$countones(a ^ b)` of two 13-bit logic vectors returned 8 for a ^ b = 1
  (checked on a two-line scratch module); `$countones` of a plain variable was right.
- Fix: the bench tests one-bit steps by `step != 0 && (step & (step - 1)) == 0` on a variable
  `step = gray ^ gray_prev`, and the reset test counts its unknown bits with a loop. No bench uses
  `$countones` of an expression.
