cd /tmp/c && signoff run signoff/emilc.toml --only =spec --out /x/run -j 24
