# One site wider than the template can hold (GDS coordinates are signed 32-bit at 1 nm:
# cells.max_sites() = 4473923 sites of 0.48 um with the NWell overhang).
name: apc_bad_sites_huge
topology: fill
ring: false
sites: 4473924
