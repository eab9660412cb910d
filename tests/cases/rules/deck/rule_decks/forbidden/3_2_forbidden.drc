if FORBIDDEN
    # Rule GFil.i: Max. GatPoly:nofill area (µm²) is 400um x 400um
end
