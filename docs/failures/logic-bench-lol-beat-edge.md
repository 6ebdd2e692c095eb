# Logic bench: lol_beat set next to the lock range's edge

**What failed.** With the parameter files of the drawn ring and injector (the model bench of the
CI rehearsal of f4af145, copied into tests/cases/ on 2026-12-20), `make logic-bench` failed one
case: slow/lol_beat, "no lol within 6076 windows (15890.98 us) of the move to +2.037 % off"
(lock range 2.033 %). The other 44 cases passed.

**Cause.** The case moved the reference so that the free-running main ring sat 1.002 times the
modelled lock range off the target. At slow the injector's map, iterated over 20000 periods, gave
a mean beat error of about 1.3e-6 there: next to the map's saddle-node edge the ring lingers for
thousands of periods between slips, and the loop model, whose ring frequency carries the drift
of the moment, held lock for the whole 15.9 ms bound. The detector was right to stay quiet; the
case had put the ring where a beat and a lock cannot be told apart in a run of bounded length.

**Fix.** The offset starts at 1.002 times the linear lock range and widens in 1 % steps (at most
60) until the iterated map beats with a mean error of at least 1e-4; the bound on lol follows
from that error as before, and the case prints how far it widened. The RTL was not changed.
