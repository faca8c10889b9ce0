WIDTH = 0.3
H1 = {grade: {"weak_pmos": (WIDTH, 0.45)} for grade in range(1, 11)}
