cd /tmp/d && patch -p1 --batch --forward -i /x/tests/faults/g.patch
