cd /tmp/d && signoff run signoff/emilc.toml --only =spec --out /x/run -j 24
