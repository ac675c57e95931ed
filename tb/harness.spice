.include feeds.spice
.include clock.spice
.include loads.spice
