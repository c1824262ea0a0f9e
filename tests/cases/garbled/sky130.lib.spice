* Model library whose one bin has an unbalanced brace, for the kit reader tests
.lib tt
.include models.spice
.endl tt
