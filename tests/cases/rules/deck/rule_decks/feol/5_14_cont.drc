if FEOL
  # Rule Cnt.a: Min. and max. Cont width is 0.16µm
  logger.info('Executing rule Cnt.a')
  cnt_a_value = drc_rules['Cnt_a'].to_f

  # Rule Cnt.b: Min. Cont space is 0.18µm
  logger.info('Executing rule Cnt.b')

    # Rule Cnt.c.SRAM: Min. Activ enclosure of Cont (Inside SRAM) is 0.006 um
    # Rule LU.b : Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.00 um
    logger.info('Executing rule LU.b')
end
