cd /tmp/c && patch -p1 --batch --forward -i /x/tests/faults/f.patch
