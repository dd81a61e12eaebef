# quadsine: build everything from source, then judge it.
.PHONY: all rtl gates test signoff main clean
all: rtl gates

rtl:
	$(MAKE) -s -C rtl

gates:
	$(MAKE) -s -C rtl gates

test:
	python3 -m pytest -q tests

clean:
	rm -rf build
