#!/usr/bin/env bash
# Creates the project's Python 3.12 venv under build/venv (klayout-pex for extraction, matplotlib for plots).
# Idempotent: a stamp file records the requirements it was built from.
set -euo pipefail
cd "$(dirname "$0")/.."
python312=${PYTHON312:-/root/.pyenv/versions/3.12.1/bin/python}
venv=build/venv
stamp=$venv/.requirements.sha256
want=$(sha256sum requirements.txt | cut -d' ' -f1)
if [ -f "$stamp" ] && [ "$(cat "$stamp")" = "$want" ]; then exit 0; fi
mkdir -p build
exec 9>build/.venv.lock
flock 9
if [ -f "$stamp" ] && [ "$(cat "$stamp")" = "$want" ]; then exit 0; fi
rm -rf "$venv.tmp"
"$python312" -m venv "$venv.tmp"
"$venv.tmp/bin/python" -m pip install --quiet --upgrade pip
"$venv.tmp/bin/python" -m pip install --quiet -r requirements.txt
rm -rf "$venv"
mv "$venv.tmp" "$venv"
# The venv's scripts carry the temporary path in their shebang lines: rewrite them to the final path.
sed -i "1s|$PWD/$venv.tmp|$PWD/$venv|" "$venv"/bin/*
sed -i "s|$PWD/$venv.tmp|$PWD/$venv|g" "$venv"/bin/activate* "$venv"/pyvenv.cfg
echo "$want" > "$stamp"
