python3 -m ldomeas.post psrr
