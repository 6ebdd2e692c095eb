# cml2cmos: figure and file names lost in the bench's control loop

**What failed.** (1) The wave files came out as `wave_800` with "Error: sfx.txt: no such
variable", so the edge fit read the wrong file. (2) A one-case scratch copy of the bench failed
with "indexing a scalar (fl)". (3) The edge-fit figures printed by meas/cml_meas.py appeared
before the ngspice figures of their own case in the log.

**Cause.** (1) ngspice reads `$sfx.txt` as a variable named `sfx.txt`. (2) `compose x values a`
with one value makes a scalar, which cannot be indexed. (3) ngspice buffers its own output; a
`shell` command's output reaches the log at once.

**Fix.** Names are written `_$&mhz{$sfx}` and every case has a tag (`_nom` for none); one-case
copies compose two values and run one; meas/cml_meas.py takes `--tag` and puts the case's suffix
into each figure name, so the order in the log no longer matters.
