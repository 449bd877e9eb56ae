"""Layout netlists of the drawn blocks"""
