Read the section "Update from the lead" at the end of /work/briefs/switch.md: the SKY130 switch
uses the lvt devices. Delete this file when read (do not commit it).
