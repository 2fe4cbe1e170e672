cd . && python3 -m ldomeas.trim
