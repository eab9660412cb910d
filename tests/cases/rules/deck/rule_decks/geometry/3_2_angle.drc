if GEOMETRY
    # Rule intent:
    # 1) Acute corners < 87 degree are not allowed.
    # Rule NW.f1.digibnd: Min. NWell space to substrate tie in P+Activ inside ThickGateOx (Inside DigiBnd) is 0.24 um
end
