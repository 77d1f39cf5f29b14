# résistance des contacts
