class npn13G2(DloGen):
    @classmethod
    def defineParamSpecs(cls, specs):
        specs('Nx', 1, 'x-Multiplier', RangeConstraint(1, 10))
        specs('Iarea', '3m', 'Ic,max/squm@Uce=2V')
