#!/bin/sh
# Debian packages the layout tool builds with; installed only where missing
set -e
needed=""
for package in cmake g++ make nlohmann-json3-dev libboost-dev doctest-dev; do
    dpkg -s "$package" > /dev/null 2>&1 || needed="$needed $package"
done
[ -z "$needed" ] && exit 0
if [ "$(id -u)" -ne 0 ]; then
    echo "missing Debian packages:$needed (install them as root)" >&2
    exit 1
fi
apt-get update -qq
DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $needed > /dev/null
