cd /x && bash -e -o pipefail -c 'python3 flow/run.py'
