#!/bin/sh
# Puts a working cargo and rustc into DIR (a folder the Makefile puts first on PATH).
#   setup/rust.sh DIR
# Uses the cargo on PATH when it runs (a rustup proxy needs a toolchain under $HOME, which a
# fresh HOME lacks); otherwise Debian's cargo and rustc, installed with apt-get if absent.
set -eu
dir=${1:?usage: setup/rust.sh DIR}
mkdir -p "$dir"
rm -f "$dir/cargo" "$dir/rustc"
works() { "$1" --version >/dev/null 2>&1 && "$2" --version >/dev/null 2>&1; }
cargo=$(command -v cargo || true); rustc=$(command -v rustc || true)
if [ -n "$cargo" ] && [ -n "$rustc" ] && works "$cargo" "$rustc"; then
    echo "rust: $("$cargo" --version) on PATH"
else
    if ! works /usr/bin/cargo /usr/bin/rustc; then
        echo "rust: no working cargo on PATH; installing Debian's cargo and rustc"
        sudo=; [ "$(id -u)" -eq 0 ] || sudo=sudo
        $sudo apt-get update -qq
        DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq cargo rustc
    fi
    cargo=/usr/bin/cargo rustc=/usr/bin/rustc
    echo "rust: $("$cargo" --version) from Debian"
fi
ln -s "$cargo" "$dir/cargo"
ln -s "$rustc" "$dir/rustc"
works "$dir/cargo" "$dir/rustc"
