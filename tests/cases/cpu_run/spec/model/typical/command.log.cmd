cd /work/hebvco && bash -e -o pipefail -c 'python3 -m model.bench'
