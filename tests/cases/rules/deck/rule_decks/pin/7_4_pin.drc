if PIN
  # Rule Gat.d: Min. GatPoly space to Activ is 0.07µm.
end
