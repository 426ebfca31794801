from hapgem.cli import main

raise SystemExit(main())
