if BEOL
    # Rule M1.e: Min. space of Metal1 lines if, at least one line is wider 
    # than 0.3 μm and the parallel run is more than 1.0 µm is 0.22 um
    logger.info('Executing rule M1.e')
    # Rule Mn.a: Min. Metaln width is 0.20µm
end
